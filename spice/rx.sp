* wendqs RX
* Supplies: VDD_STB strobe receiver and delay line (shared by the slice's 8 DQ),
* VDD_RX samplers, vref and deserialiser of this DQ.
.subckt rx dq dqs_t dqs_c en_rx rst
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ s0c0 s0c1 s0c2 s0c3 s0c4 s1c0 s1c1 s1c2 s1c3 s1c4
+ q0 q1 q2 q3 q4 q5 q6 q7 ck250
+ VDD_STB VDD_RX VSS
Xpdq dq dq_in VDD_RX VSS pad_esd
Xpst dqs_t st_in VDD_STB VSS pad_esd
Xpsc dqs_c sc_in VDD_STB VSS pad_esd
Xrxs st_in sc_in en_rx ck ckb VDD_STB VSS rx_strobe
Xdl ck dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 cks cksb VDD_STB VSS delay_line
* S0 decides on the strobe's rising edge, S1 on its falling edge; each has its own tap
Xs0 dq_in vref0 cks q_s0 qb_s0 VDD_RX VSS sampler
Xs1 dq_in vref1 cksb q_s1 qb_s1 VDD_RX VSS sampler
Xvr s0c0 s0c1 s0c2 s0c3 s0c4 s1c0 s1c1 s1c2 s1c3 s1c4 vref0 vref1 VDD_RX VSS vref
Xde q_s0 q_s1 cks cksb rst q0 q1 q2 q3 q4 q5 q6 q7 ck250 VDD_RX VSS deser
* Estimated wire loads: pad to the two sampler inputs (about 80 um of metal 3),
* delay-line outputs to a sampler and the deser (about 60 um of metal 2 each),
* each vref tap to its sampler (about 50 um), sampler outputs to the deser.
Cw_dqin dq_in VSS 12f
Cw_cks cks VSS 8f
Cw_cksb cksb VSS 8f
Cw_vref0 vref0 VSS 6f
Cw_vref1 vref1 VSS 6f
Cw_qs0 q_s0 VSS 4f
Cw_qs1 q_s1 VSS 4f
Cw_ck ck VSS 4f
.ends rx
