* sampler_tb: StrongARM sampler design bench - ck-to-q vs overdrive, decision instant, aperture, kickback, input load
*
* Device under test: subckt sampler (in ref ck q qb VDD VSS) from build/xschem/sampler.spice.
* Everything else is bench: ideal sources with real edges behind resistors, kit inverters as loads.
*   ck   1 GHz, 60 ps 0-100 % ramps (48 ps 10-90 %), through 50 ohm to each sampler (own resistor each).
*   ref  DC vdd/2 through 15 kohm with 1 pF to VSS (a vref output: ladder, tap switch and MIM).
*   in   through 50 ohm; where it carries data it has 1.2 pF to VSS, so its edges have a 60 ps time constant
*        (the lumped route of the lane).
*   q,qb each drive one kit inverter (the deser input).
* Runs: tran 1 (66 ns): trip point, decision instant, aperture, kickback, ck load;
*       tran 2 (48 ns): ck-to-q at overdrives about the trip point;  ac: input capacitance.
* ref behind 15 k, 1 pF settles in 15 ns: it starts at vdd/2 + vk (near its periodic steady state under
* the kickback) and gets 20 ns (tran 1) or 40 ns (tran 2) before any figure is taken. Input levels are
* read against ref's own value at each ck edge, so a slow drift of ref does not enter the figures.

.param vh = {vdd/2}
.param vk = 9m

* next stage: one kit inverter (deser latch input)
.subckt tb_load a VDD VSS
XMp y a VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMn y a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
Cy y VSS 2f
.ends

Vdd vdd 0 {vdd}
Vck cks 0 PULSE(0 {vdd} 1n 60p 60p 440p 1n)

* ---- R: trip point. in holds at vdd/2 - 5 mV, then ramps to vdd/2 + 25 mV from 24 ns to 60 ns (0.83 mV a cycle)
* (ref sits 5 to 10 mV above its source at the sampling instant: the kickback, see K)
Rckr cks ckr1 50
Vickr ckr1 ckr 0
Vrb inr0 0 {vh}
Vrr inr1 inr0 PWL(0 -5m 24n -5m 60n 25m)
Rinr inr1 inr 50
Cinr inr 0 1.2p
Vrfr rfr0 0 {vh}
Rrfr rfr0 refr 15k
Crfr refr 0 1p
XR inr refr ckr qr qbr vdd 0 sampler
XLR1 qr vdd 0 tb_load
XLR2 qbr vdd 0 tb_load

* ---- D: decision instant. Data edges through 50 ohm into 1.2 pF (60 ps time constant), period 1.003 ns:
* against the 1 ns strobe the crossing moves 3 ps a cycle, -80 ps at cycle 1; cycles 21..61 sweep -20..+100 ps.
Rckd cks ckd 50
Vdr indr0 0 PULSE(0 {vdd} 0.9034n 10p 10p 620p 1.003n)
Rindr indr0 indr 50
Cindr indr 0 1.2p
Vrfd rfd0 0 {vh}
Rrfdr rfd0 refdr 15k
Crfdr refdr 0 1p
XDR indr refdr ckd qdr qbdr vdd 0 sampler
XLD1 qdr vdd 0 tb_load
XLD2 qbdr vdd 0 tb_load
Vdf indf0 0 PULSE({vdd} 0 0.9034n 10p 10p 620p 1.003n)
Rindf indf0 indf 50
Cindf indf 0 1.2p
Rrfdf rfd0 refdf 15k
Crfdf refdf 0 1p
XDF indf refdf ckd qdf qbdf vdd 0 sampler
XLD3 qdf vdd 0 tb_load
XLD4 qbdf vdd 0 tb_load

* ---- A: aperture. A +-0.25 mV step about vdd/2 with 5 ps ramps, in and ref both behind 50 ohm alone
* (symmetric, so the kickback is common mode); the step moves 2 ps a cycle, -20 ps (cycle 1) to +100 ps (cycle 61).
Rcka cks cka 50
Vab ina0 0 {vh}
Vas ina1 ina0 PULSE(-0.25m 0.25m 1.0075n 5p 5p 550p 1.002n)
Rina ina1 ina 50
Rrfa ina0 refa 50
XA ina refa cka qa qba vdd 0 sampler
XLA1 qa vdd 0 tb_load
XLA2 qba vdd 0 tb_load

* ---- K: kickback. in at vdd/2 + 20 mV, both networks as in the lane
Rckk cks ckk 50
Vk1 ink10 0 {vh+20m}
Rink1 ink10 ink1 50
Cink1 ink1 0 1.2p
Vrfk rfk0 0 {vh}
Rrfk1 rfk0 refk1 15k
Crfk1 refk1 0 1p
XK1 ink1 refk1 ckk qk1 qbk1 vdd 0 sampler
XLK1 qk1 vdd 0 tb_load
XLK2 qbk1 vdd 0 tb_load

* ---- O: ck-to-q. in = vdd/2 + trip + (+-od), the sign toggling mid-way through each low phase of ck
Rcko cks cko 50
Vo1b ino10 0 {vh}
Vo1s ino11 ino10 PULSE(-1m 1m 0.75n 20p 20p 0.98n 2n)
Vo2b ino20 0 {vh}
Vo2s ino21 ino20 PULSE(-10m 10m 0.75n 20p 20p 0.98n 2n)
Vo3b ino30 0 {vh}
Vo3s ino31 ino30 PULSE(-100m 100m 0.75n 20p 20p 0.98n 2n)
Vo4s ino41 0 PULSE(0 {vdd} 0.75n 20p 20p 0.98n 2n)
Rino1 ino11 ino1 50
Cino1 ino1 0 1.2p
Rino2 ino21 ino2 50
Cino2 ino2 0 1.2p
Rino3 ino31 ino3 50
Cino3 ino3 0 1.2p
Rino4 ino41 ino4 50
Cino4 ino4 0 1.2p
Vrfo rfo0 0 {vh}
Rrfo1 rfo0 refo1 15k
Crfo1 refo1 0 1p
Rrfo2 rfo0 refo2 15k
Crfo2 refo2 0 1p
Rrfo3 rfo0 refo3 15k
Crfo3 refo3 0 1p
Rrfo4 rfo0 refo4 15k
Crfo4 refo4 0 1p
XO1 ino1 refo1 cko qo1 qbo1 vdd 0 sampler
XO2 ino2 refo2 cko qo2 qbo2 vdd 0 sampler
XO3 ino3 refo3 cko qo3 qbo3 vdd 0 sampler
XO4 ino4 refo4 cko qo4 qbo4 vdd 0 sampler
XLO1 qo1 vdd 0 tb_load
XLO2 qbo1 vdd 0 tb_load
XLO3 qo2 vdd 0 tb_load
XLO4 qbo2 vdd 0 tb_load
XLO5 qo3 vdd 0 tb_load
XLO6 qbo3 vdd 0 tb_load
XLO7 qo4 vdd 0 tb_load
XLO8 qbo4 vdd 0 tb_load

* ---- C: small-signal input capacitance, ck held low (reset) and high (deciding, in 50 mV above ref)
Vcc1 ckc1 0 0
Vci1 inc1 0 DC {vh} AC 1
Vcr1 refc1 0 {vh}
XC1 inc1 refc1 ckc1 qc1 qbc1 vdd 0 sampler
Vcc2 ckc2 0 {vdd}
Vci2 inc2 0 DC {vh+50m} AC 1
Vcr2 refc2 0 {vh}
XC2 inc2 refc2 ckc2 qc2 qbc2 vdd 0 sampler

.ic v(refr)={vh+vk} v(refdr)={vh+vk} v(refdf)={vh+vk} v(refk1)={vh+vk}
.ic v(refo1)={vh+vk} v(refo2)={vh+vk} v(refo3)={vh+vk} v(refo4)={vh+vk}

.control
set noaskquit
tran 0.5p 66n 0 5p
let vdv = vecmax(v(vdd))
let vh = vdv / 2
echo "vdd = $&vdv"

* ck 50 % crossings: cycle k rises near k ns (every sampler sees the same edge)
let tc = vector(66)
let k = 1
while k lt 66
  meas tran tx when v(ckr)=$&vh rise=$&k
  let tc[k] = tx
  let k = k + 1
end

* ---- trip point: in - ref at the ck edge where the ramp's decisions turn from 0 to 1
let nflip = 0
let trip = 0
let dprev = 0
let viprev = 0
let vdr = v(inr) - v(refr)
let k = 21
while k lt 60
  let tq = tc[k] + 0.9e-9
  meas tran qx find v(qr) at=$&tq
  let tk = tc[k]
  meas tran vi find vdr at=$&tk
  let dk = qx gt vh
  if dk ne dprev
    let nflip = nflip + 1
    let trip = 0.5 * (vi + viprev)
  end
  let dprev = dk
  let viprev = vi
  let k = k + 1
end
let trip_mv = trip * 1e3
echo "trip_in_minus_ref_mV = $&trip_mv"
echo "trip_flips = $&nflip"
if nflip ne 1
  echo "Error: trip ramp did not flip exactly once"
end

* ---- decision instant: data crossing of ref (its DC) against ck's 50 % crossing, cycles 21..61
let ndr = 0
let ndf = 0
let tdr = 0
let tdf = 0
let k = 21
while k lt 62
  let tq = tc[k] + 0.9e-9
  meas tran qx find v(qdr) at=$&tq
  meas tran qy find v(qdf) at=$&tq
  meas tran xr when v(indr)=$&vh rise=$&k
  meas tran xf when v(indf)=$&vh fall=$&k
  let rr = xr - tc[k]
  let rf = xf - tc[k]
  let dr = qx gt vh
  let df = qy gt vh
  if k gt 21
    if dr ne drp
      let ndr = ndr + 1
      let tdr = 0.5 * (rr + rrp)
    end
    if df ne dfp
      let ndf = ndf + 1
      let tdf = 0.5 * (rf + rfp)
    end
  else
    let first_r = rr
  end
  let drp = dr
  let dfp = df
  let rrp = rr
  let rfp = rf
  let k = k + 1
end
let w0 = first_r * 1e12
let w1 = rr * 1e12
let tdr_ps = tdr * 1e12
let tdf_ps = tdf * 1e12
let tdec_ps = 0.5 * (tdr_ps + tdf_ps)
echo "tdec_window_ps = $&w0 $&w1"
echo "tdec_flips = $&ndr $&ndf"
echo "tdec_rise_ps = $&tdr_ps"
echo "tdec_fall_ps = $&tdf_ps"
echo "tdec_ps = $&tdec_ps"
if ndr ne 1
  echo "Error: rising-data sweep did not flip exactly once"
end
if ndf ne 1
  echo "Error: falling-data sweep did not flip exactly once"
end

* ---- aperture: sensitivity to a +-0.25 mV step against the step's time ts, read on xb - xa at a fixed
* time after ck (t_obs, when |xb - xa| reaches 30 mV: regenerating but still linear; 100 and 300 mV give
* the same F within 1 ps). F(ts) = (V(early) - V(ts)) / (V(early) - V(late)) is the share of the
* sampler's sensitivity that lies before ts (early = cycle 3, late = cycle 61); the aperture is the
* 10-90 % width of F, its 50 % point the small-signal sampling instant.
let vdx = v(xa.xb) - v(xa.xa)
let vda = abs(vdx)
let t3 = tc[3]
meas tran tob when vda=30m td=$&t3 cross=1
let tobs = tob - tc[3]
let t61 = tc[61]
meas tran tob2 when vda=30m td=$&t61 cross=1
let tobs2 = tob2 - tc[61]
if tobs2 lt tobs
  let tobs = tobs2
end
let tobs_ps = tobs * 1e12
echo "aperture_tobs_ps = $&tobs_ps"
* step times from the source: its first crossing plus its period (1.002 ns) a cycle
meas tran sx1 when v(ina1)=$&vh rise=1
let vs = vector(62)
let ts = vector(62)
let k = 1
while k lt 62
  let ta = tc[k] + tobs
  meas tran vx find vdx at=$&ta
  let vs[k] = vx
  let ts[k] = sx1 + (k - 1) * 1.002e-9 - tc[k]
  let k = k + 1
end
let ve = vs[3]
let vl = vs[61]
let f10 = 0
let f50 = 0
let f90 = 0
let k = 4
while k lt 62
  let fa = (ve - vs[k-1]) / (ve - vl)
  let fb = (ve - vs[k]) / (ve - vl)
  let tk0 = ts[k-1]
  let tk1 = ts[k]
  if fa lt 0.1
    if fb ge 0.1
      let f10 = tk0 + (0.1 - fa) / (fb - fa) * (tk1 - tk0)
    end
  end
  if fa lt 0.5
    if fb ge 0.5
      let f50 = tk0 + (0.5 - fa) / (fb - fa) * (tk1 - tk0)
    end
  end
  if fa lt 0.9
    if fb ge 0.9
      let f90 = tk0 + (0.9 - fa) / (fb - fa) * (tk1 - tk0)
    end
  end
  let k = k + 1
end
let ap_ps = (f90 - f10) * 1e12
let f10_ps = f10 * 1e12
let f50_ps = f50 * 1e12
let f90_ps = f90 * 1e12
let fe0 = (ve - vs[1]) / (ve - vl)
let fe1 = (ve - vs[60]) / (ve - vl)
let ts0 = ts[1] * 1e12
let ts1 = ts[61] * 1e12
echo "aperture_window_ps = $&ts0 $&ts1"
echo "aperture_F_at_ends = $&fe0 $&fe1"
echo "aperture_F10_F50_F90_ps = $&f10_ps $&f50_ps $&f90_ps"
echo "aperture_ps = $&ap_ps"
let k = 1
while k lt 62
  let a1 = ts[k] * 1e12
  let a2 = (ve - vs[k]) / (ve - vl)
  echo "isf_point $&a1 $&a2"
  let k = k + 2
end

* ---- kickback at cycle 60 on ref and in of K1: peak after each ck edge, settling to 1 mV of the
* level the node holds at the end of that half period, and the step that persists (eval vs reset)
let tr0 = tc[60]
meas tran tf0 when v(ckr)=$&vh fall=60
let tr1 = tc[61]
let ta0 = tr0 - 40p
let ta1 = tf0 - 40p
let ta2 = tr1 - 40p
let kn = 0
while kn lt 2
  if kn eq 0
    let vv = v(refk1)
  else
    let vv = v(ink1)
  end
  meas tran vpre find vv at=$&ta0
  meas tran vend1 find vv at=$&ta1
  meas tran vend2 find vv at=$&ta2
  meas tran vmx1 max vv from=$&ta0 to=$&ta1
  meas tran vmn1 min vv from=$&ta0 to=$&ta1
  meas tran vmx2 max vv from=$&ta1 to=$&ta2
  meas tran vmn2 min vv from=$&ta1 to=$&ta2
  let pk1 = (vmx1 - vpre) * 1e3
  if (vpre - vmn1) * 1e3 gt pk1
    let pk1 = (vpre - vmn1) * 1e3
  end
  let pk2 = (vmx2 - vend1) * 1e3
  if (vend1 - vmn2) * 1e3 gt pk2
    let pk2 = (vend1 - vmn2) * 1e3
  end
  let m1 = (abs(vv - vend1) gt 1m) * (time gt tr0) * (time lt ta1)
  let s1 = (vecmax(m1 * time) - tr0) * 1e12
  if s1 lt 0
    let s1 = 0
  end
  let m2 = (abs(vv - vend2) gt 1m) * (time gt tf0) * (time lt ta2)
  let s2 = (vecmax(m2 * time) - tf0) * 1e12
  if s2 lt 0
    let s2 = 0
  end
  let stp = (vend1 - vpre) * 1e3
  let off = (vpre - vh) * 1e3
  if kn eq 0
    let refss = vpre - vh
    echo "kick_ref: peak_rise_mV = $&pk1 settle_rise_ps = $&s1 peak_fall_mV = $&pk2 settle_fall_ps = $&s2 step_mV = $&stp at_sampling_mV = $&off"
  else
    echo "kick_in: peak_rise_mV = $&pk1 settle_rise_ps = $&s1 peak_fall_mV = $&pk2 settle_fall_ps = $&s2 step_mV = $&stp"
  end
  let kn = kn + 1
end

* ---- ck load: charge drawn through the ck pin of XR over one rising and one falling edge
let tq0 = tr0 - 100p
let tq1 = tr0 + 400p
meas tran qckr integ i(vickr) from=$&tq0 to=$&tq1
let tq0 = tf0 - 100p
let tq1 = tf0 + 400p
meas tran qckf integ i(vickr) from=$&tq0 to=$&tq1
let cckr = qckr / vdv * 1e15
let cckf = -qckf / vdv * 1e15
echo "ck_load_fF_rise = $&cckr"
echo "ck_load_fF_fall = $&cckf"

* ---- tran 2: ck-to-q, in = ref (its level at the ck edge) + trip +- od; cycles 41..48
let vb = vh + refss + trip
set trip_s = "$&trip"
let refss_mv = refss * 1e3
let trip_dc_mv = (refss + trip) * 1e3
echo "ref_at_sampling_mV = $&refss_mv"
echo "trip_against_ref_source_mV = $&trip_dc_mv"
alter vo1b dc = $&vb
alter vo2b dc = $&vb
alter vo3b dc = $&vb
tran 0.5p 49n 0 5p
let vh2 = vecmax(v(vdd)) / 2
let trip = $trip_s
let dmax = vector(5)
let dmin = vector(5) + 1e6
let odmin = vector(5) + 1e6
let nbad = 0
let k = 41
while k lt 49
  meas tran tk when v(cko)=$&vh2 rise=$&k
  let sgn = k - 2 * floor(k / 2)
  let tq = tk + 0.95e-9
  let no = 1
  while no lt 5
    if no eq 1
      let qq = v(qo1)
      let dd = v(ino1) - v(refo1)
    end
    if no eq 2
      let qq = v(qo2)
      let dd = v(ino2) - v(refo2)
    end
    if no eq 3
      let qq = v(qo3)
      let dd = v(ino3) - v(refo3)
    end
    if no eq 4
      let qq = v(qo4)
      let dd = v(ino4) - v(refo4)
    end
    meas tran tq1 when qq=$&vh2 td=$&tk cross=1
    meas tran qend find qq at=$&tq
    meas tran odk find dd at=$&tk
    let odk = abs(odk - trip) * 1e3
    let dl = (tq1 - tk) * 1e12
    let de = qend gt vh2
    if de ne sgn
      let nbad = nbad + 1
    end
    if dl gt dmax[no]
      let dmax[no] = dl
    end
    if dl lt dmin[no]
      let dmin[no] = dl
    end
    if odk lt odmin[no]
      let odmin[no] = odk
    end
    let no = no + 1
  end
  let k = k + 1
end
let d1 = dmax[1]
let d2 = dmax[2]
let d3 = dmax[3]
let d4 = dmax[4]
let e1 = dmin[1]
let e2 = dmin[2]
let e3 = dmin[3]
let e4 = dmin[4]
let o1 = odmin[1]
let o2 = odmin[2]
let o3 = odmin[3]
echo "ckq_ps_od1mV = $&d1 (min $&e1; least overdrive met $&o1 mV)"
echo "ckq_ps_od10mV = $&d2 (min $&e2; least overdrive met $&o2 mV)"
echo "ckq_ps_od100mV = $&d3 (min $&e3; least overdrive met $&o3 mV)"
echo "ckq_ps_rail = $&d4 (min $&e4)"
echo "ckq_wrong_decisions = $&nbad"
if nbad gt 0
  echo "Error: a sampler decided against its overdrive"
end

* ---- input capacitance at 1 GHz
ac lin 1 1e9 1e9
let cin_lo = abs(imag(i(vci1))) / (2 * pi * 1e9) * 1e15
let cin_hi = abs(imag(i(vci2))) / (2 * pi * 1e9) * 1e15
echo "cin_fF_ck_low = $&cin_lo"
echo "cin_fF_ck_high = $&cin_hi"
.endc
.end
