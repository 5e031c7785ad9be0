* vref_tb: reference ladder and tap trees - tap voltages, steps, ladder current, settling under sampler kickback
*
* Device under test: subckt vref (s0c0..s0c4 s1c0..s1c4 vref0 vref1 VDD VSS) from build/xschem/vref.spice.
* XT on its own supply (ladder current). dc: all 32 codes, vref0 at code k, vref1 at 31 - k.
* tran: each output loads a real sampler (build/xschem/sampler.spice): S0 on ck, S1 on its complement, both
*   deciding a 1010 data stream that reaches in through 50 ohm and 1.2 pF (the lane's route).
*   Codes: s0 0 -> 31 at 30 ns, 31 -> 0 at 90 ns, 0 -> 15 at 150 ns, 15 -> 16 at 200 ns (every bit
*   flips: the mid-scale change); s1 the complement (31 -> 0, 0 -> 31, 31 -> 16, 16 -> 15).
*   Settling of the full-scale and the mid-scale changes is read on each output at its sampler's
*   sampling instants (10 ps before its ck starts to rise): the last instant more than half a step
*   (6.45 mV at 1.8 V) away from the final value (the value 59 ns after the change).
*   Both taps step at once in opposite directions, so their pulls on the shared ladder mostly cancel;
*   one tap stepped alone settles more slowly (doc/notes/vref_single_tap_settle.md).

.param vh = {vdd/2}

.subckt tb_load a VDD VSS
XMp y a VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMn y a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
Cy y VSS 2f
.ends

Vdd vdd 0 {vdd}

* ---- codes: a bench decoder of the voltage vsw drives bit j of k to s0 and of 31 - k to s1, each bit
* through 500 ohm. dc: vsw swept 0..31. tran: vsw 0 -> 31 at 30 ns, 31 -> 0 at 90 ns, 0 -> 15 at 150 ns and
* 15 -> 16 at 200 ns (100 ps ramps), so vref0 steps 0 -> 31 -> 0 -> 15 -> 16 and vref1 31 -> 0 -> 31 -> 16 -> 15.
Vdds vdds 0 {vdd}
Vsw sw 0 PWL(0 0 30n 0 30.1n 31 90n 31 90.1n 0 150n 0 150.1n 15 200n 15 200.1n 16)
Bs00 cs00 0 V = {vdd} * (floor(v(sw) / 1 + 0.01) - 2 * floor(v(sw) / 2 + 0.01))
Bs01 cs01 0 V = {vdd} * (floor(v(sw) / 2 + 0.01) - 2 * floor(v(sw) / 4 + 0.01))
Bs02 cs02 0 V = {vdd} * (floor(v(sw) / 4 + 0.01) - 2 * floor(v(sw) / 8 + 0.01))
Bs03 cs03 0 V = {vdd} * (floor(v(sw) / 8 + 0.01) - 2 * floor(v(sw) / 16 + 0.01))
Bs04 cs04 0 V = {vdd} * (floor(v(sw) / 16 + 0.01) - 2 * floor(v(sw) / 32 + 0.01))
Bs10 cs10 0 V = {vdd} - v(cs00)
Bs11 cs11 0 V = {vdd} - v(cs01)
Bs12 cs12 0 V = {vdd} - v(cs02)
Bs13 cs13 0 V = {vdd} - v(cs03)
Bs14 cs14 0 V = {vdd} - v(cs04)
Rc00 cs00 ct00 500
Rc01 cs01 ct01 500
Rc02 cs02 ct02 500
Rc03 cs03 ct03 500
Rc04 cs04 ct04 500
Rc10 cs10 ct10 500
Rc11 cs11 ct11 500
Rc12 cs12 ct12 500
Rc13 cs13 ct13 500
Rc14 cs14 ct14 500
XT ct00 ct01 ct02 ct03 ct04 ct10 ct11 ct12 ct13 ct14 vt0 vt1 vdds 0 vref

* ---- each output loads a sampler: S0 on ck, S1 on its complement, deciding a 1010 stream
Vck cks 0 PULSE(0 {vdd} 1n 60p 60p 440p 1n)
Vckb ckbs 0 PULSE({vdd} 0 1n 60p 60p 440p 1n)
Rck cks ck 50
Rckb ckbs ckb 50
Vdq dqs 0 PULSE(0 {vdd} 0.75n 20p 20p 480p 1n)
Rdq dqs dq 50
Cdq dq 0 1.2p
XS0 dq vt0 ck q0 qb0 vdd 0 sampler
XS1 dq vt1 ckb q1 qb1 vdd 0 sampler
XL0 q0 vdd 0 tb_load
XL1 qb0 vdd 0 tb_load
XL2 q1 vdd 0 tb_load
XL3 qb1 vdd 0 tb_load

.control
set noaskquit
save vt0 vt1 vdds vdds#branch
* ---- code sweep: vref0 at code k, vref1 at code 31 - k (the complement of every bit)
dc vsw 0 31 1
let vd = vecmax(v(vdds))
let v0 = v(vt0)
let v1 = vector(32)
let k = 0
while k lt 32
  let v1[k] = v(vt1)[31 - k]
  let k = k + 1
end
let iladder = -i(vdds)[15] * 1e6
let stp = 0.4 / 31 * vd / 1.8
let smin0 = 1
let smax0 = 0
let smin1 = 1
let smax1 = 0
let inl0 = 0
let inl1 = 0
let k = 0
while k lt 32
  let ideal = vd / 2 + (k - 15.5) * stp
  let e0 = abs(v0[k] - ideal)
  let e1 = abs(v1[k] - ideal)
  if e0 gt inl0
    let inl0 = e0
  end
  if e1 gt inl1
    let inl1 = e1
  end
  let a0 = v0[k] * 1e3
  let a1 = v1[k] * 1e3
  let ai = ideal * 1e3
  echo "tap $&k vref0_mV = $&a0 vref1_mV = $&a1 ideal_mV = $&ai"
  if k gt 0
    let d0 = v0[k] - v0[k-1]
    let d1 = v1[k] - v1[k-1]
    if d0 lt smin0
      let smin0 = d0
    end
    if d0 gt smax0
      let smax0 = d0
    end
    if d1 lt smin1
      let smin1 = d1
    end
    if d1 gt smax1
      let smax1 = d1
    end
  end
  let k = k + 1
end
let smin0 = smin0 * 1e3
let smax0 = smax0 * 1e3
let smin1 = smin1 * 1e3
let smax1 = smax1 * 1e3
let inl0 = inl0 * 1e3
let inl1 = inl1 * 1e3
let stpm = stp * 1e3
let span0 = (v0[31] - v0[0]) * 1e3
let span1 = (v1[31] - v1[0]) * 1e3
echo "vdd = $&vd"
echo "step_ideal_mV = $&stpm"
echo "vref0_step_min_mV = $&smin0"
echo "vref0_step_max_mV = $&smax0"
echo "vref1_step_min_mV = $&smin1"
echo "vref1_step_max_mV = $&smax1"
echo "vref0_span_mV = $&span0"
echo "vref1_span_mV = $&span1"
echo "vref0_max_error_mV = $&inl0"
echo "vref1_max_error_mV = $&inl1"
echo "ladder_current_uA = $&iladder"
if smin0 lt 0.5 * stp * 1e3
  echo "Error: a vref0 step below half the ideal step"
end
if smin0 le 0
  echo "Error: vref0 not monotonic"
end
if smin1 le 0
  echo "Error: vref1 not monotonic"
end
set stp_s = "$&stp"

* ---- settling under kickback
tran 10p 260n
let hs = $stp_s / 2
let ts = vector(6)
let vf = vector(6)
let n = 0
while n lt 6
* n = 0: vref0 0->31 at 30 ns; 1: vref0 31->0 at 90 ns; 2: vref1 31->0 at 30 ns; 3: vref1 0->31 at 90 ns
* n = 4: vref0 15->16 at 200 ns; 5: vref1 16->15 at 200 ns
  let tchg = 30e-9
  if n eq 1
    let tchg = 90e-9
  end
  if n eq 3
    let tchg = 90e-9
  end
  if n gt 3
    let tchg = 200e-9
  end
  let toff = 0.99e-9
  if n eq 2
    let toff = 1.49e-9
  end
  if n eq 3
    let toff = 1.49e-9
  end
  if n eq 5
    let toff = 1.49e-9
  end
  if n eq 0
    let vv = v(vt0)
  end
  if n eq 1
    let vv = v(vt0)
  end
  if n eq 4
    let vv = v(vt0)
  end
  if n eq 2
    let vv = v(vt1)
  end
  if n eq 3
    let vv = v(vt1)
  end
  if n eq 5
    let vv = v(vt1)
  end
  let tfin = tchg + 59e-9 + toff - 1e-9
  meas tran vfin find vv at=$&tfin
  let last = tchg
  let m = 0
  while m lt 59
    let tm = tchg + m * 1e-9 + toff - 1e-9
    if tm gt tchg
      meas tran vm find vv at=$&tm
      if abs(vm - vfin) gt hs
        let last = tm + 1e-9
      end
    end
    let m = m + 1
  end
  let ts[n] = (last - tchg) * 1e9
  let vf[n] = vfin
  let n = n + 1
end
let s00 = ts[0]
let s01 = ts[1]
let s10 = ts[2]
let s11 = ts[3]
let f00 = vf[0] * 1e3
let f01 = vf[1] * 1e3
let f10 = vf[2] * 1e3
let f11 = vf[3] * 1e3
let s0m = ts[4]
let s1m = ts[5]
let f0m = vf[4] * 1e3
let f1m = vf[5] * 1e3
echo "settle_vref0_0to31_ns = $&s00 (final $&f00 mV)"
echo "settle_vref0_31to0_ns = $&s01 (final $&f01 mV)"
echo "settle_vref1_31to0_ns = $&s10 (final $&f10 mV)"
echo "settle_vref1_0to31_ns = $&s11 (final $&f11 mV)"
echo "settle_vref0_15to16_ns = $&s0m (final $&f0m mV)"
echo "settle_vref1_16to15_ns = $&s1m (final $&f1m mV)"
.endc
.end
