* sampler_offset: systematic input offset of S0 and S1 at the corner, with the lane's loads
*
* S0 and S1 as in spice/rx.sp.  dq_in is driven from a 50 ohm bench source (about the route)
* through the RX pad with its 12 fF of wire; each ref is a real vref tap at code 16 with its 6 fF;
* q drives a deser input (an inverter, 0.84/0.42 um at L 0.3) and 4 fF, qb nothing.  S0 decides on
* cks, S1 on cksb: complementary 1 GHz clocks, 60 ps ramps through 50 ohm, 8 fF of wire.
* dq_in holds at the tap's DC level - 20 mV for 20 ns, so that the tap settles under the kickback,
* then ramps to + 40 mV at 0.75 mV a cycle.  The offset is dq_in minus the tap's DC level where the
* decisions turn from 0 to 1.  The control block finds that DC level first (op), prints it as vt0
* and vt1 and sets the ramp about it.
.options klu
.param vh = {vdd/2}

.subckt deser_in a VDD VSS
XMp y a VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 nf=1
XMn y a VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1
Cy y VSS 2f
.ends

Vdd VDD 0 {vdd}

Vck ck_s 0 PULSE(0 {vdd} 1n 60p 60p 440p 1n)
Vckb ckb_s 0 PULSE({vdd} 0 1n 60p 60p 440p 1n)
Rck0 ck_s cks 50
Rck1 ckb_s cksb 50
Cw_cks cks 0 8f
Cw_cksb cksb 0 8f

* vref at code 16 on both taps (bit 4 high)
Vcl cl 0 0
Vch ch 0 {vdd}
R00 cl s0c0 1k
R01 cl s0c1 1k
R02 cl s0c2 1k
R03 cl s0c3 1k
R04 ch s0c4 1k
R10 cl s1c0 1k
R11 cl s1c1 1k
R12 cl s1c2 1k
R13 cl s1c3 1k
R14 ch s1c4 1k
Xvr s0c0 s0c1 s0c2 s0c3 s0c4 s1c0 s1c1 s1c2 s1c3 s1c4 vref0 vref1 VDD 0 vref
Cw_vref0 vref0 0 6f
Cw_vref1 vref1 0 6f

Vtb in_b 0 {vh}
Vtr in_r in_b PWL(0 -20m 20n -20m 100n 40m)
Rin in_r dq_pad 50
Xpdq dq_pad dq_in VDD 0 pad_esd
Cw_dqin dq_in 0 12f
Xs0 dq_in vref0 cks q_s0 qb_s0 VDD 0 sampler
Xs1 dq_in vref1 cksb q_s1 qb_s1 VDD 0 sampler
XL0 q_s0 VDD 0 deser_in
XL1 q_s1 VDD 0 deser_in
Cw_qs0 q_s0 0 4f
Cw_qs1 q_s1 0 4f

.control
op
let vt0 = v(vref0)
let vt1 = v(vref1)
print vt0 vt1
set vts = "$&vt0"
alter vtb dc = $vts
tran 2p 100n 0 10p
set wr_singlescale
set wr_vecnames
wrdata sampler_offset.dat v(cks) v(cksb) v(q_s0) v(q_s1) v(dq_in)
.endc
.end
