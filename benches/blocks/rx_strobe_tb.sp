* rx_strobe_tb: strobe receiver delay, duty error, ck/ckb skew, parking and input capacitance
* The strobe pair arrives from the pads as RC edges: a bench pulse (20 ps edges, exactly
* 50 % duty at its crossings) through R into the 200 fF pad node gives the time constant.
* Four cases: A tau 50 ps rail to rail; B tau 90 ps 1.5 V swing; C, D as B with the common
* mode moved +40 mV and -40 mV.  ck and ckb each carry 20 fF (delay line input and wire).
* en is low until 3 ns: ck must sit low, ckb high.

.param cpad=200f
.param swing=1.5
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VEN en 0 PWL(0 0 3n 0 3.05n {vdd})

* case A: tau 50 ps, 0 .. vdd
VPA sa_p 0 PULSE(0 {vdd} 0.2n 20p 20p 480p 1n)
VNA sa_n 0 PULSE({vdd} 0 0.2n 20p 20p 480p 1n)
RPA sa_p inA_p 250
RNA sa_n inA_n 250
CPA inA_p 0 {cpad}
CNA inA_n 0 {cpad}
XA inA_p inA_n en ckA ckbA vdda 0 rx_strobe
CLA1 ckA 0 20f
CLA2 ckbA 0 20f

* case B: tau 90 ps, 1.5 V swing about vdd/2
VPB sb_p 0 PULSE({vdd/2-swing/2} {vdd/2+swing/2} 0.2n 20p 20p 480p 1n)
VNB sb_n 0 PULSE({vdd/2+swing/2} {vdd/2-swing/2} 0.2n 20p 20p 480p 1n)
RPB sb_p inB_p 450
RNB sb_n inB_n 450
CPB inB_p 0 {cpad}
CNB inB_n 0 {cpad}
XB inB_p inB_n en ckB ckbB vdd 0 rx_strobe
CLB1 ckB 0 20f
CLB2 ckbB 0 20f

* case C: as B, common mode +40 mV
VPC sc_p 0 PULSE({vdd/2-swing/2+0.04} {vdd/2+swing/2+0.04} 0.2n 20p 20p 480p 1n)
VNC sc_n 0 PULSE({vdd/2+swing/2+0.04} {vdd/2-swing/2+0.04} 0.2n 20p 20p 480p 1n)
RPC sc_p inC_p 450
RNC sc_n inC_n 450
CPC inC_p 0 {cpad}
CNC inC_n 0 {cpad}
XC inC_p inC_n en ckC ckbC vdd 0 rx_strobe
CLC1 ckC 0 20f
CLC2 ckbC 0 20f

* case D: as B, common mode -40 mV
VPD sd_p 0 PULSE({vdd/2-swing/2-0.04} {vdd/2+swing/2-0.04} 0.2n 20p 20p 480p 1n)
VND sd_n 0 PULSE({vdd/2+swing/2-0.04} {vdd/2-swing/2-0.04} 0.2n 20p 20p 480p 1n)
RPD sd_p inD_p 450
RND sd_n inD_n 450
CPD inD_p 0 {cpad}
CND inD_n 0 {cpad}
XD inD_p inD_n en ckD ckbD vdd 0 rx_strobe
CLD1 ckD 0 20f
CLD2 ckbD 0 20f

* case E: input capacitance; both inputs ramped by ideal sources (0.2 ns ramps), charge integrated
VPE inE_p 0 PWL(0 0 5n 0 5.2n {vdd} 7n {vdd} 7.2n 0)
VNE inE_n 0 PWL(0 {vdd} 5n {vdd} 5.2n 0 7n 0 7.2n {vdd})
XE inE_p inE_n en ckE ckbE vdd 0 rx_strobe
CLE1 ckE 0 20f
CLE2 ckbE 0 20f

.tran 1p 16n
.control
run
meas tran vsup find v(vdd) at=1n
let h = vsup/2
* parking (en low)
meas tran park_ck find v(ckA) at=2.5n
meas tran park_ckb find v(ckbA) at=2.5n
* ck rise/fall and ckb rise/fall instants after 10 ns, every case
meas tran r1A when v(ckA)=h td=10.35n rise=1
meas tran r2A when v(ckA)=h td=10.35n rise=2
meas tran f1A when v(ckA)=h td=10.35n fall=1
meas tran br1A when v(ckbA)=h td=10.35n rise=1
meas tran bf2A when v(ckbA)=h td=10.35n fall=2
meas tran r1B when v(ckB)=h td=10.35n rise=1
meas tran r2B when v(ckB)=h td=10.35n rise=2
meas tran f1B when v(ckB)=h td=10.35n fall=1
meas tran br1B when v(ckbB)=h td=10.35n rise=1
meas tran bf2B when v(ckbB)=h td=10.35n fall=2
meas tran r1C when v(ckC)=h td=10.35n rise=1
meas tran r2C when v(ckC)=h td=10.35n rise=2
meas tran f1C when v(ckC)=h td=10.35n fall=1
meas tran br1C when v(ckbC)=h td=10.35n rise=1
meas tran bf2C when v(ckbC)=h td=10.35n fall=2
meas tran r1D when v(ckD)=h td=10.35n rise=1
meas tran r2D when v(ckD)=h td=10.35n rise=2
meas tran f1D when v(ckD)=h td=10.35n fall=1
meas tran br1D when v(ckbD)=h td=10.35n rise=1
meas tran bf2D when v(ckbD)=h td=10.35n fall=2
* case A
meas tran xrA when v(inA_p)=v(inA_n) td=10n rise=1
meas tran xfA when v(inA_p)=v(inA_n) td=10n fall=1
meas tran ckrA when v(ckA)=h td=10.35n rise=1
meas tran ckfA when v(ckA)=h td=10.35n fall=1
meas tran ckbfA when v(ckbA)=h td=10.35n fall=1
meas tran ckbrA when v(ckbA)=h td=10.35n rise=1
* case B
meas tran xrB when v(inB_p)=v(inB_n) td=10n rise=1
meas tran xfB when v(inB_p)=v(inB_n) td=10n fall=1
meas tran ckrB when v(ckB)=h td=10.35n rise=1
meas tran ckfB when v(ckB)=h td=10.35n fall=1
meas tran ckbfB when v(ckbB)=h td=10.35n fall=1
meas tran ckbrB when v(ckbB)=h td=10.35n rise=1
* case C
meas tran ckrC when v(ckC)=h td=10.35n rise=1
meas tran ckbfC when v(ckbC)=h td=10.35n fall=1
* case D
meas tran ckrD when v(ckD)=h td=10.35n rise=1
meas tran ckbfD when v(ckbD)=h td=10.35n fall=1
* case E: charge into in_p over each ramp
meas tran qrE integ i(VPE) from=4.9n to=6.5n
meas tran qfE integ i(VPE) from=6.9n to=8.5n
* supply current of case A over 5 cycles
meas tran iddA avg i(VDDA) from=10n to=15n

echo "rxs_park_ck = $&park_ck"
echo "rxs_park_ckb = $&park_ckb"
let tpA = r2A - r1A
let dutyA = (f1A - r1A - tpA/2)/1p
let dutybA = (bf2A - br1A - tpA/2)/1p
let tpB = r2B - r1B
let dutyB = (f1B - r1B - tpB/2)/1p
let dutybB = (bf2B - br1B - tpB/2)/1p
let tpC = r2C - r1C
let dutyC = (f1C - r1C - tpC/2)/1p
let dutybC = (bf2C - br1C - tpC/2)/1p
let tpD = r2D - r1D
let dutyD = (f1D - r1D - tpD/2)/1p
let dutybD = (bf2D - br1D - tpD/2)/1p
let tpAps = tpA/1p
echo "rxs_period_ps = $&tpAps"
echo "rxs_duty_ck_A_ps = $&dutyA"
echo "rxs_duty_ckb_A_ps = $&dutybA"
echo "rxs_duty_ck_B_ps = $&dutyB"
echo "rxs_duty_ckb_B_ps = $&dutybB"
echo "rxs_duty_ck_C_ps = $&dutyC"
echo "rxs_duty_ckb_C_ps = $&dutybC"
echo "rxs_duty_ck_D_ps = $&dutyD"
echo "rxs_duty_ckb_D_ps = $&dutybD"
let drA = (ckrA - xrA)/1p
let dfA = (ckfA - xfA)/1p
let drB = (ckrB - xrB)/1p
let dfB = (ckfB - xfB)/1p
echo "rxs_delay_rise_A_ps = $&drA"
echo "rxs_delay_fall_A_ps = $&dfA"
echo "rxs_delay_rise_B_ps = $&drB"
echo "rxs_delay_fall_B_ps = $&dfB"
let skA = (ckbfA - ckrA)/1p
let skA2 = (ckbrA - ckfA)/1p
let skB = (ckbfB - ckrB)/1p
let skB2 = (ckbrB - ckfB)/1p
let skC = (ckbfC - ckrC)/1p
let skD = (ckbfD - ckrD)/1p
echo "rxs_skew_A_ckrise_ps = $&skA"
echo "rxs_skew_A_ckfall_ps = $&skA2"
echo "rxs_skew_B_ckrise_ps = $&skB"
echo "rxs_skew_B_ckfall_ps = $&skB2"
echo "rxs_skew_C_ckrise_ps = $&skC"
echo "rxs_skew_D_ckrise_ps = $&skD"
let cin_r = -qrE/vsup/1f
let cin_f = qfE/vsup/1f
echo "rxs_cin_rise_fF = $&cin_r"
echo "rxs_cin_fall_fF = $&cin_f"
let pA = -iddA*vsup/1u
echo "rxs_power_uW = $&pA"
.endc
.end
