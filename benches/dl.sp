* dl: strobe delay line, all 256 codes at one corner: largest and smallest step, range, insertion, duty error
* The strobe runs at 1 GHz (50 ps edges through 100 ohm, about the strobe receiver's output) for the
* whole sweep, as in the lane: one transient, codes stepped 0..255 on the fly.  Each code is set
* 0.1 ns after the previous measured edge has passed out; the edge measured for it is the first
* rising strobe edge at least 1 ns later (the code lines settle in about 0.3 ns and every node has
* then seen a full period with the new loads), or 12 ns later where bit 4 or above changes (the
* line takes several ns to settle after 127 -> 128), so every delay is a steady-state delay with
* the bias in its running state (20 ns of warm-up at code 0 first).  Delays are trig/targ measures:
* absolute crossing times late in the run carry only about 1 ps of resolution.
* Delay: in's rising 50 % crossing to out's; skew: outb's falling crossing minus out's rising one;
* duty: out high time minus in high time at codes 0 64 127 128 192 255.
* Loads: out and outb each 60 fF, the charge of a sampler clock input + a deser clock input + 8 fF of
* wire at tt (delay within 1 ps of the instances, see delay_line_tb.sp); the instances themselves
* would multiply this bench's run time by 5 (the deser alone has 354 devices).
* Fails (an ngspice error) when an edge is missing.  A step above 40 ps (a slipped edge, a lost
* pulse, a misplaced code bit) ends the sweep: step_ps is printed, range and insertion are not.
.options klu
vdd VDD 0 {vdd}
vss VSS 0 0
vck ckx 0 pulse(0 {vdd} 150p 50p 50p 450p 1n)
rck ckx in 100
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 0
vc6 code6 0 0
vc7 code7 0 0
X1 in code0 code1 code2 code3 code4 code5 code6 code7 out outb VDD VSS delay_line
Cest_out out VSS 60f
Cest_outb outb VSS 60f
.control
option noinit
op
let vdv = v(vdd)
let vhv = vdv/2
set vdds = "$&vdv"
set vhs = "$&vhv"
save in out outb
setplot new
set acc = $curplot
let dly = vector(256) * 0
let skw = vector(256) * 0
let hig = vector(256) * 0
let tlv = vector(256) * 0
let lastc = 0
let dprev = 0
let tnext = 20e-9
set ts = "$&tnext"
stop when time > $ts
tran 5p 3.5u
set tp = $curplot
meas tran ti1 when v(in)=$vhs rise=1
meas tran to1 when v(out)=$vhs rise=1
let {$acc}.dprev = to1 - ti1
setplot $acc
* code c is set at tnext; its edge is launched on the first in rise at least 1 ns later and is
* measured after the next stop, which falls 0.1 ns after that edge is expected at out:
* a code change while the edge is still in the last stages would kick it
let c = 0
while c < 257
  if c < 256
    let k = 0
    while k < 8
      let bb = floor(c/(2^k)) - 2*floor(c/(2^(k+1)))
      set ks = "$&k"
      if bb > 0.5
        alter vc$ks dc = $vdds
      else
        alter vc$ks dc = 0
      end
      let k = k + 1
    end
    let tsc = 1.0e-9
    if c - 16 * floor(c / 16) < 0.5
      let tsc = 12e-9
    end
    let tl = 0.175e-9 + ceil((tnext + tsc - 0.175e-9) / 1e-9) * 1e-9
    let tlv[c] = tl
    let tnext = tl + dprev + 0.1e-9
    if c = 0 | c = 64 | c = 127 | c = 128 | c = 192 | c = 255
      let tnext = tnext + 0.55e-9
    end
  else
    let tnext = tnext + 1.0e-9
  end
  set ts = "$&tnext"
  delete all
  stop when time > $ts
  setplot $tp
  resume
  setplot $acc
  if c > 0
    let cm = c - 1
    let tl = tlv[cm]
    let w1 = tl - 0.2e-9
    let w2 = tl + dprev - 0.35e-9
    set w1s = "$&w1"
    set w2s = "$&w2"
    set dutyc = 0
    if cm = 0 | cm = 64 | cm = 127 | cm = 128 | cm = 192 | cm = 255
      set dutyc = 1
    end
    setplot $tp
    meas tran to when v(out)=$vhs rise=1 td=$w2s
    meas tran dd trig v(in) val=$vhs rise=1 td=$w1s targ v(out) val=$vhs rise=1 td=$w2s
    let w3 = to - 0.2e-9
    set w3s = "$&w3"
    meas tran sk trig v(out) val=$vhs rise=1 td=$w2s targ v(outb) val=$vhs fall=1 td=$w3s
    let {$acc}.dly[{$acc}.cm] = dd
    let {$acc}.skw[{$acc}.cm] = sk
    let {$acc}.dprev = dd
    if $dutyc = 1
      meas tran hi trig v(in) val=$vhs rise=1 td=$w1s targ v(in) val=$vhs fall=1 td=$w1s
      meas tran ho trig v(out) val=$vhs rise=1 td=$w2s targ v(out) val=$vhs fall=1 td=$w2s
      let {$acc}.hig[{$acc}.cm] = ho - hi
    end
    setplot $acc
    let lastc = cm
    if cm > 0
      let cmm = cm - 1
      let stp = dly[cm] - dly[cmm]
      if abs(stp) > 40e-12
        let c = 300
      end
    end
  end
  let c = c + 1
end
setplot $acc
let i = 0
while i < lastc + 1
  let dp = dly[i] * 1e12
  let sp = skw[i] * 1e12
  echo "code $&i delay_ps $&dp skew_ps $&sp"
  let i = i + 1
end
foreach q 0 64 127 128 192 255
  let hq = hig[$q] * 1e12
  echo "code $q high_minus_in_ps $&hq"
end
let smax = -1
let smin = 1
let nneg = 0
let i = 1
while i < lastc + 1
  let im = i - 1
  let stp = dly[i] - dly[im]
  if stp > smax
    let smax = stp
  end
  if stp < smin
    let smin = stp
  end
  if stp < 0
    let nneg = nneg + 1
  end
  let i = i + 1
end
let smax = smax * 1e12
let smin = smin * 1e12
let de = vecmax(abs(hig)) * 1e12
let sk = vecmax(abs(skw)) * 1e12
echo "negative_steps = $&nneg"
echo "step_ps = $&smax"
echo "min_step_ps = $&smin"
echo "duty_err_ps = $&de"
echo "skew_ps = $&sk"
* range and insertion only from a whole sweep
if lastc > 254
  let rng = (dly[255] - dly[0]) * 1e12
  let rui = rng / 500
  let ins = dly[0] * 1e12
  echo "range_ps = $&rng"
  echo "range_ui = $&rui"
  echo "insertion_ps = $&ins"
else
  echo "stopped after code $&lastc: a step above 40 ps (a lost pulse, a slipped edge or a misplaced code bit)"
end
let tend = tnext * 1e9
echo "sim_end_ns = $&tend"
rusage totcputime
.endc
.end
