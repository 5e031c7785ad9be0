* dl_ends: delay line at codes 0 and 255, range, insertion, duty error and supply current
.options klu
vdd VDD 0 {vdd}
vss VSS 0 0

* strobe at 1 GHz, 50 ps edges through 100 ohm (the strobe receiver's drive)
vck ckx 0 pulse(0 {vdd} 150p 50p 50p 450p 1n)
rck ckx in 100

* code lines, stepped by the control block
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 0
vc6 code6 0 0
vc7 code7 0 0
X1 in code0 code1 code2 code3 code4 code5 code6 code7 out outb VDD VSS delay_line

* lane loads: a sampler clock, a deser clock and their wire on each side
Cl_out out VSS 60f
Cl_outb outb VSS 60f

.control
option noinit
set num_threads=1
op
let vh = v(vdd)/2
set vhs = "$&vh"
let vdv = v(vdd)
set vdds = "$&vdv"

* Take the 14th strobe edge: out starts low with in, so its 14th rise is that edge's
tran 5p 22n
meas tran ti0 when v(in)=$vhs rise=14
meas tran to0 when v(out)=$vhs rise=14
meas tran tif0 when v(in)=$vhs fall=1 td=ti0
meas tran tof0 when v(out)=$vhs fall=1 td=to0
meas tran i0 avg i(vdd) from=14n to=22n
let d0 = (to0 - ti0) * 1e12
let h0 = ((tof0 - to0) - (tif0 - ti0)) * 1e12
let ia0 = -i0 * 1e3
set d0s = "$&d0"
set h0s = "$&h0"
set ia0s = "$&ia0"

* Every code line high for code 255
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = $vdds
end
tran 5p 22n
meas tran ti1 when v(in)=$vhs rise=14
meas tran to1 when v(out)=$vhs rise=14
meas tran tif1 when v(in)=$vhs fall=1 td=ti1
meas tran tof1 when v(out)=$vhs fall=1 td=to1
meas tran i1 avg i(vdd) from=14n to=22n
let d1 = (to1 - ti1) * 1e12
let h1 = ((tof1 - to1) - (tif1 - ti1)) * 1e12
let ia1 = -i1 * 1e3

let d0 = $d0s
let h0 = $h0s
let ia0 = $ia0s
let rng = d1 - d0
let rui = rng / 500
echo "insertion_ps = $&d0"
echo "delay_255_ps = $&d1"
echo "range_ps = $&rng"
echo "range_ui = $&rui"
echo "duty_err_0_ps = $&h0"
echo "duty_err_255_ps = $&h1"
echo "supply_0_ma = $&ia0"
echo "supply_255_ma = $&ia1"
if rng < 100
  echo "error: code 255 is not later than code 0"
end
.endc
.end
