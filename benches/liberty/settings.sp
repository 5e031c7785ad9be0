* wendqs Liberty: charge into each lane setting on the whole macro
* Clocks and strobe stand still (ck_p low, dqs_t_rx high) and d0..d7 are low.
* stim.sp (written by wendqs/liberty.py) ramps one setting at a time, each
* from its own ideal source, so the current of that source is the pin's own
* charge and no neighbour moves during it.
.include stim.sp
Vclk VDD_CLK 0 {vdd}
Vser VDD_SER 0 {vdd}
Vdq VDD_DQ 0 {vdd}
Vdqs VDD_DQS 0 {vdd}
Vstb VDD_STB 0 {vdd}
Vrx VDD_RX 0 {vdd}
Rckp ck_p 0 50
Rckn ck_n VDD_CLK 50
Rlow low 0 1k
Rst dqs_t_rx VDD_STB 50
Rsc dqs_c_rx 0 50
Rdq dq_rx 0 50

Xlane ck_p ck_n rst low low low low low low low low en_b dq_tx dqs_t_tx dqs_c_tx c4 cw
+ dq_rx dqs_t_rx dqs_c_rx en_rx rst_rx dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ s0c0 s0c1 s0c2 s0c3 s0c4 s1c0 s1c1 s1c2 s1c3 s1c4 q0 q1 q2 q3 q4 q5 q6 q7 ck250
+ VDD_CLK VDD_SER VDD_DQ VDD_DQS VDD_STB VDD_RX 0 wendqs_lane
Cc4 c4 0 10f
Ccw cw 0 10f
Cck250 ck250 0 10f

.control
set wr_singlescale
set wr_vecnames
tran 50p 45n
wrdata settings.txt v(VDD_RX)
+ v(rst) i(vrst) v(en_b) i(ven_b) v(en_rx) i(ven_rx) v(rst_rx) i(vrst_rx)
+ v(dl0) i(vdl0) v(dl1) i(vdl1) v(dl2) i(vdl2) v(dl3) i(vdl3)
+ v(dl4) i(vdl4) v(dl5) i(vdl5) v(dl6) i(vdl6) v(dl7) i(vdl7)
+ v(s0c0) i(vs0c0) v(s0c1) i(vs0c1) v(s0c2) i(vs0c2) v(s0c3) i(vs0c3)
+ v(s0c4) i(vs0c4) v(s1c0) i(vs1c0) v(s1c1) i(vs1c1) v(s1c2) i(vs1c2)
+ v(s1c3) i(vs1c3) v(s1c4) i(vs1c4)
.endc
.end
