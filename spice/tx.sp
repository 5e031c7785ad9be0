* wendqs TX
* Supplies: VDD_CLK clock generator (shared by the slice's 8 DQ), VDD_SER
* serialiser, VDD_DQ DQ drivers and pad, VDD_DQS strobe drivers and pads
* (shared).  en_b enables segment B (long route); segment A is always on.
.subckt tx ck_p ck_n rst d0 d1 d2 d3 d4 d5 d6 d7 en_b dq dqs_t dqs_c c4 cw
+ VDD_CLK VDD_SER VDD_DQ VDD_DQS VSS
Xclk ck_p ck_n rst c1 c1b c2 c2b c4 c4b cw VDD_CLK VSS tx_clkgen
Xser d0 d1 d2 d3 d4 d5 d6 d7 c1 c1b c2 c2b c4 c4b q qs_t qs_c VDD_SER VSS tx_ser
* DQ: two segments from q, then the pad
XdqA q VDD_DQ dq_c VDD_DQ VSS tx_drv
XdqB q en_b dq_c VDD_DQ VSS tx_drv
Xpdq dq dq_c VDD_DQ VSS pad_esd
* DQS_t and DQS_c: the same drivers and pads, from the replicas
XstA qs_t VDD_DQS dqs_t_c VDD_DQS VSS tx_drv
XstB qs_t en_b dqs_t_c VDD_DQS VSS tx_drv
Xpst dqs_t dqs_t_c VDD_DQS VSS pad_esd
XscA qs_c VDD_DQS dqs_c_c VDD_DQS VSS tx_drv
XscB qs_c en_b dqs_c_c VDD_DQS VSS tx_drv
Xpsc dqs_c dqs_c_c VDD_DQS VSS pad_esd
* Estimated wire loads: serialiser outputs to their two driver inputs (about
* 60 um of metal 2 each), equal on q, qs_t and qs_c so that the replicas see
* the data's load; driver outputs to the pad (about 40 um of wide metal 4).
Cw_q q VSS 8f
Cw_qst qs_t VSS 8f
Cw_qsc qs_c VSS 8f
Cw_dq dq_c VSS 10f
Cw_dqst dqs_t_c VSS 10f
Cw_dqsc dqs_c_c VSS 10f
.ends tx
