* wendqs sampler: both samplers and their reference taps at a data crossing
*
* The lane's RX front end around the two StrongARM samplers: the DQ pad, both
* samplers on dq_in, and the vref block with both tap trees and their MIM
* decoupling.  The script wendqs/sampler.py runs this deck in one interactive
* ngspice, so the mismatch sample stays the same through the whole trim; it
* alters the strobes, the codes, the data pattern, the input offset and the
* start-up charge.  Every stimulus is a bench source with real edges behind a
* real impedance.
* Solver: reltol 1e-4, because the scan's run-away (the decision instant
* follows the tap) turns the lane's 2e-3 into 1 ps of strobe and up to 4
* codes; bypass off, as it gave a false operating point at sf_cold.
.options klu reltol=1e-4 trtol=10 bypass=0

* Bench timing: data edges 20 ps, the strobes 60 ps.  The script moves each
* strobe to its own sampler's crossing; these delays put S0 near a falling
* and S1 near a rising crossing of 1010, as complementary strobes would.
.param vlo = {vdd/2 - 0.85}
.param vhi = {vdd/2 + 0.85}
.param tdata = 200p
.param tck0 = 0.6860n
.param tck1 = 0.1858n

.subckt sampler_load a VDD VSS
XMp y a VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMn y a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
Cy y VSS 2f
.ends

Vrx VDD_RX 0 {vdd}

* Data: 1010 at 2 Gb/s, 1.7 V about VDD/2, through 75 ohm and 0.4 pF to the
* pad, which crosses VDD/2 at about 17 mV/ps.  Voffset adds the script's
* input offset at each decision, zero unless it is measuring.
Vdata d_src 0 PULSE({vlo} {vhi} {tdata} 20p 20p 480p 1n)
Voffset d_off d_src PWL(0 0 1 0)
Rd d_off dq_rx 75
Cd dq_rx 0 0.4p
Xpdq dq_rx dq_in VDD_RX 0 pad_esd
Cw_dqin dq_in 0 12f

* Strobes: S0 on cks, S1 on cksb, each parked at its own crossing
Vck0 cks_s 0 PULSE(0 {vdd} {tck0} 60p 60p 440p 1n)
Vck1 cksb_s 0 PULSE(0 {vdd} {tck1} 60p 60p 440p 1n)
Rck0 cks_s cks 50
Rck1 cksb_s cksb 50
Cw_cks cks 0 8f
Cw_cksb cksb 0 8f

Xs0 dq_in vref0 cks q_s0 qb_s0 VDD_RX 0 sampler
Xs1 dq_in vref1 cksb q_s1 qb_s1 VDD_RX 0 sampler
XL0 q_s0 VDD_RX 0 sampler_load
XL1 qb_s0 VDD_RX 0 sampler_load
XL2 q_s1 VDD_RX 0 sampler_load
XL3 qb_s1 VDD_RX 0 sampler_load
Cw_qs0 q_s0 0 4f
Cw_qs1 q_s1 0 4f

Xvr s0c0 s0c1 s0c2 s0c3 s0c4 s1c0 s1c1 s1c2 s1c3 s1c4 vref0 vref1 VDD_RX 0 vref
Cw_vref0 vref0 0 6f
Cw_vref1 vref1 0 6f

* Codes: static logic levels behind 1 kohm
Vs0c0 s0c0_s 0 0
Vs0c1 s0c1_s 0 0
Vs0c2 s0c2_s 0 0
Vs0c3 s0c3_s 0 0
Vs0c4 s0c4_s 0 {vdd}
Vs1c0 s1c0_s 0 0
Vs1c1 s1c1_s 0 0
Vs1c2 s1c2_s 0 0
Vs1c3 s1c3_s 0 0
Vs1c4 s1c4_s 0 {vdd}
Rs0c0 s0c0_s s0c0 1k
Rs0c1 s0c1_s s0c1 1k
Rs0c2 s0c2_s s0c2 1k
Rs0c3 s0c3_s s0c3 1k
Rs0c4 s0c4_s s0c4 1k
Rs1c0 s1c0_s s1c0 1k
Rs1c1 s1c1_s s1c1 1k
Rs1c2 s1c2_s s1c2 1k
Rs1c3 s1c3_s s1c3 1k
Rs1c4 s1c4_s s1c4 1k

* Start-up charge: each run starts from the operating point of its codes with
* the samplers in reset, and their first evaluation draws the input pairs'
* channel charge from the taps, which the ladder then takes 50 ns or more to
* replace.  A 20 ps current pulse at 50 ps, before the first strobe edge, puts
* that charge on each tap at once; it is zero for the rest of the run.
Iq0 0 vref0 PULSE(0 0 50p 5p 5p 15p 1)
Iq1 0 vref1 PULSE(0 0 50p 5p 5p 15p 1)
.end
