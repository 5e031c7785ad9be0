* tx_drv_tb: two tx_drv segments (A+B) into pad_esd, a lumped long route and pad_esd at the far end
* Figures: output resistance at VDD/2 (pull-up and pull-down, one segment), far-end 20-80 % edges,
* settling 1 UI after an isolated edge, isolated-bit height, duty error on 1010, supply current,
* high-impedance leakage at mid-rail, d-pin input capacitance.  UI = 500 ps.

* ---- supplies: the drivers on their own source so that their current can be read
Vdrv vdrv 0 dc {vdd}
Vio  vio  0 dc {vdd}

* ---- data: 2 Gb/s bits with 60 ps ramps through 100 ohm (the serialiser's output stage)
* bits from 1 ns, 500 ps each: 0000, 1010 x 8 (3-11 ns), 000000, isolated 1 (14 ns), 000000,
* 111111 (rise at 17.5 ns), isolated 0 (20.5 ns), 111111, 000000 (fall at 24 ns)
Vd src 0 pwl(0 0 2.970n 0 3.030n {vdd} 3.470n {vdd} 3.530n 0 3.970n 0
+ 4.030n {vdd} 4.470n {vdd} 4.530n 0 4.970n 0 5.030n {vdd} 5.470n {vdd}
+ 5.530n 0 5.970n 0 6.030n {vdd} 6.470n {vdd} 6.530n 0 6.970n 0
+ 7.030n {vdd} 7.470n {vdd} 7.530n 0 7.970n 0 8.030n {vdd} 8.470n {vdd}
+ 8.530n 0 8.970n 0 9.030n {vdd} 9.470n {vdd} 9.530n 0 9.970n 0
+ 10.030n {vdd} 10.470n {vdd} 10.530n 0 13.970n 0 14.030n {vdd} 14.470n {vdd}
+ 14.530n 0 17.470n 0 17.530n {vdd} 20.470n {vdd} 20.530n 0 20.970n 0
+ 21.030n {vdd} 23.970n {vdd} 24.030n 0)
Rs src d 100

* ---- segments A and B, both enabled (long route)
XA d vio drv vdrv 0 tx_drv
XB d vio drv vdrv 0 tx_drv
Xpn n0 drv vio 0 pad_esd

* ---- long route, lumped: 40 ohm, 0.8 pF in four pi sections (bench elements)
Cr0 n0 0 0.1p
Rr1 n0 n1 10
Cr1 n1 0 0.2p
Rr2 n1 n2 10
Cr2 n2 0 0.2p
Rr3 n2 n3 10
Cr3 n3 0 0.2p
Rr4 n3 far 10
Cr4 far 0 0.1p
Xpf far dq vio 0 pad_esd
Cin dq 0 10f

* ---- output resistance, one segment, pad held at VDD/2
Vru ru 0 dc {vdd/2}
Xru vio vio ru vio 0 tx_drv
Vrd rd 0 dc {vdd/2}
Xrd 0 vio rd vio 0 tx_drv

* ---- high impedance: en = 0, pad held at VDD/2, d low and d high
Vz0 z0 0 dc {vdd/2}
Xz0 0 0 z0 vio 0 tx_drv
Vz1 z1 0 dc {vdd/2}
Xz1 vio 0 z1 vio 0 tx_drv

.control
op
let vs = v(vio)
let rpu = abs((vs - v(ru)) / i(Vru))
let rpd = abs(v(rd) / i(Vrd))
let ilz0 = i(Vz0)
let ilz1 = i(Vz1)
echo "rout_pullup_ohm = $&rpu"
echo "rout_pulldown_ohm = $&rpd"
echo "hiz_leak_d0_A = $&ilz0"
echo "hiz_leak_d1_A = $&ilz1"
tran 2p 27n 0 5p
let vs = v(vio)[0]
let v20 = 0.2 * vs
let v50 = 0.5 * vs
let v80 = 0.8 * vs
* far-end 20-80 % edges on the long runs
meas tran tr20 when v(far)=$&v20 rise=1 td=17.3n
meas tran tr80 when v(far)=$&v80 rise=1 td=17.3n
meas tran tf80 when v(far)=$&v80 fall=1 td=23.8n
meas tran tf20 when v(far)=$&v20 fall=1 td=23.8n
let trise = (tr80 - tr20) * 1e12
let tfall = (tf20 - tf80) * 1e12
echo "far_rise_20_80_ps = $&trise"
echo "far_fall_80_20_ps = $&tfall"
* settling: far-end level 1 UI after the driver output crosses VDD/2, over the settled swing
meas tran vhi find v(far) at=20.45n
meas tran vlo find v(far) at=17.45n
meas tran vlo2 find v(far) at=26.95n
meas tran tnr when v(drv)=$&v50 rise=1 td=17.3n
meas tran tnf when v(drv)=$&v50 fall=1 td=23.8n
let tsr = tnr + 500p
let tsf = tnf + 500p
meas tran vsr find v(far) at=$&tsr
meas tran vsf find v(far) at=$&tsf
let setr = (vsr - vlo) / (vhi - vlo)
let setf = (vhi - vsf) / (vhi - vlo2)
echo "far_settle_rise_1ui = $&setr"
echo "far_settle_fall_1ui = $&setf"
* isolated bits: far-end level at the bit's centre (its leading far-end crossing + UI/2), over the settled swing
meas tran ti1 when v(far)=$&v50 rise=1 td=13.9n
meas tran ti0 when v(far)=$&v50 fall=1 td=20.4n
let tc1 = ti1 + 250p
let tc0 = ti0 + 250p
meas tran piso find v(far) at=$&tc1
meas tran niso find v(far) at=$&tc0
let hiso1 = (piso - vlo) / (vhi - vlo)
let hiso0 = (vhi - niso) / (vhi - vlo)
echo "far_isolated_1_centre = $&hiso1"
echo "far_isolated_0_centre = $&hiso0"
* the pre-edge bump: predriver edges couple through the output devices' Cgd while both are off
meas tran bump max v(far) from=14.4n to=15n
let bmv = (bump - vhi) * 1e3
echo "far_preedge_bump_mV = $&bmv"
* duty on 1010 at VDD/2, far end and driver output: four cycles from 5 ns
meas tran fr3 when v(far)=$&v50 rise=3 td=2.9n
meas tran fr4 when v(far)=$&v50 rise=4 td=2.9n
meas tran fr5 when v(far)=$&v50 rise=5 td=2.9n
meas tran fr6 when v(far)=$&v50 rise=6 td=2.9n
meas tran fr7 when v(far)=$&v50 rise=7 td=2.9n
meas tran ff3 when v(far)=$&v50 fall=3 td=2.9n
meas tran ff4 when v(far)=$&v50 fall=4 td=2.9n
meas tran ff5 when v(far)=$&v50 fall=5 td=2.9n
meas tran ff6 when v(far)=$&v50 fall=6 td=2.9n
let thi = (ff3 + ff4 + ff5 + ff6 - fr3 - fr4 - fr5 - fr6) / 4
let tper = (fr7 - fr3) / 4
let duty = (thi - tper/2) * 1e12
echo "far_duty_error_ps = $&duty"
meas tran nr3 when v(drv)=$&v50 rise=3 td=2.9n
meas tran nr4 when v(drv)=$&v50 rise=4 td=2.9n
meas tran nf3 when v(drv)=$&v50 fall=3 td=2.9n
meas tran nf4 when v(drv)=$&v50 fall=4 td=2.9n
let nduty = ((nf3 + nf4 - nr3 - nr4) / 2 - 500p) * 1e12
echo "near_duty_error_ps = $&nduty"
* delays from d to the far end (VDD/2 to VDD/2), on the long runs
meas tran tdr when v(d)=$&v50 rise=1 td=17.3n
meas tran tdf when v(d)=$&v50 fall=1 td=23.8n
meas tran tfr when v(far)=$&v50 rise=1 td=17.3n
meas tran tff when v(far)=$&v50 fall=1 td=23.8n
let tpr = (tfr - tdr) * 1e12
let tpf = (tff - tdf) * 1e12
echo "delay_d_to_far_rise_ps = $&tpr"
echo "delay_d_to_far_fall_ps = $&tpf"
* supply current of the two segments on 1010 (four cycles) and per bit
meas tran iavg avg i(Vdrv) from=5n to=9n
let idrv = -iavg
let ebit = idrv * vs * 500p * 1e12
echo "drv_supply_current_1010_A = $&idrv"
echo "drv_energy_per_bit_1010_pJ = $&ebit"
* d-pin input capacitance: charge through Rs on the rise at 17.5 ns, shared by two pins
let irs = (v(src) - v(d)) / 100
meas tran qd integ irs from=17.3n to=17.9n
let cin = qd / vs / 2 * 1e15
echo "d_input_cap_fF = $&cin"
.endc
.end
