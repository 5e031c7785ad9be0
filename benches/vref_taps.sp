* vref_taps: reference ladder and tap trees at DC, both outputs at each of the 32 codes
* Both trees get the same code k; each output carries its wire estimate (spice/rx.sp).  The samplers'
* ref inputs draw no DC current and are left out.  Writes vref_taps.txt: code, vref0, vref1 (V).
Vdd VDD 0 {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
R00 c0 s0c0 1k
R01 c1 s0c1 1k
R02 c2 s0c2 1k
R03 c3 s0c3 1k
R04 c4 s0c4 1k
R10 c0 s1c0 1k
R11 c1 s1c1 1k
R12 c2 s1c2 1k
R13 c3 s1c3 1k
R14 c4 s1c4 1k
Xvr s0c0 s0c1 s0c2 s0c3 s0c4 s1c0 s1c1 s1c2 s1c3 s1c4 vref0 vref1 VDD 0 vref
Cw_vref0 vref0 0 6f
Cw_vref1 vref1 0 6f
.control
op
let vdv = v(vdd)
set vdds = "$&vdv"
setplot new
set acc = $curplot
let code = vector(32)
let v0 = vector(32) * 0
let v1 = vector(32) * 0
let k = 0
while k < 32
  let b = 0
  while b < 5
    let bb = floor(k/(2^b)) - 2*floor(k/(2^(b+1)))
    set bs = "$&b"
    if bb > 0.5
      alter vc$bs dc = $vdds
    else
      alter vc$bs dc = 0
    end
    let b = b + 1
  end
  op
  let {$acc}.v0[{$acc}.k] = v(vref0)
  let {$acc}.v1[{$acc}.k] = v(vref1)
  setplot $acc
  let k = k + 1
end
setscale code
set wr_singlescale
set wr_vecnames
wrdata vref_taps.txt code v0 v1
.endc
.end
