* pad_esd_tb: pad capacitance (small-signal at VDD/2 and charge over the full swing), core strap resistance
* Target: 200 fF +-10 % at tt, ss and ff by both measures.
* The kit diodes carry a near-zero series resistance, which leaves a source's branch
* current with a numerical floor of tens of uA; every current here is read instead
* as the drop across a 100 ohm bench resistor in series with the pad.

Vdd vdd 0 dc {vdd}

* small-signal: pad held at 0, VDD/2 and VDD with a 1 MHz probe; core open
Vam sm 0 dc {vdd/2} ac 1
Rm sm pm 100
Xm pm cm vdd 0 pad_esd
Va0 s0 0 dc 0 ac 1
R0 s0 p0 100
X0 p0 c0 vdd 0 pad_esd
Va1 s1 0 dc {vdd} ac 1
R1 s1 p1 100
X1 p1 c1 vdd 0 pad_esd

* large-signal: pad ramped 0 -> VDD -> 0 (2 ns ramps, 2 ns rests); core open
Vtr st 0 pwl(0 0 1n 0 3n {vdd} 5n {vdd} 7n 0 9n 0)
Rt st pt 100
Xt pt ct vdd 0 pad_esd

* strap: 1 mA from core to the pad, pad held at VDD/2
Vst ps 0 dc {vdd/2}
Ist 0 cs dc 1m
Xst ps cs vdd 0 pad_esd

.control
op
let rstrap = (v(cs) - v(ps)) / 1m
echo "rstrap_ohm = $&rstrap"
ac lin 1 1e6 1e6
let cm = imag((v(sm) - v(pm)) / 100 / v(pm)) / (2*pi*1e6) * 1e15
let c0 = imag((v(s0) - v(p0)) / 100 / v(p0)) / (2*pi*1e6) * 1e15
let c1 = imag((v(s1) - v(p1)) / 100 / v(p1)) / (2*pi*1e6) * 1e15
echo "c_pad_small_signal_mid_fF = $&cm"
echo "c_pad_small_signal_at_0_fF = $&c0"
echo "c_pad_small_signal_at_vdd_fF = $&c1"
tran 2p 9n 0 5p
let ir = (v(st) - v(pt)) / 100
meas tran qup integ ir from=0.9n to=4.9n
meas tran qdn integ ir from=4.9n to=8.9n
meas tran vlo find v(pt) at=0.9n
meas tran vhi find v(pt) at=4.9n
meas tran vend find v(pt) at=8.9n
let cup = qup / (vhi - vlo) * 1e15
let cdn = qdn / (vend - vhi) * 1e15
echo "c_pad_qv_rise_fF = $&cup"
echo "c_pad_qv_fall_fF = $&cdn"
.endc
.end
