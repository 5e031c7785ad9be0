* wendqs lane macro
* TX and RX as the integrating team connects them: the pads of each side are
* their own pins (dq_tx, dq_rx, ...), as are the two resets.  The leaves are
* included from the build (make netlists, make extract) relative to this file.
.include ../build/xschem/tx_clkgen.spice
.include ../build/xschem/tx_ser.spice
.include ../build/xschem/tx_drv.spice
.include ../build/xschem/pad_esd.spice
.include ../build/xschem/rx_strobe.spice
.include ../build/xschem/sampler.spice
.include ../build/xschem/vref.spice
.include ../build/xschem/deser.spice
.include ../build/extracted/delay_line.merged.spice
.include tx.sp
.include rx.sp

.subckt wendqs_lane ck_p ck_n rst d0 d1 d2 d3 d4 d5 d6 d7 en_b dq_tx dqs_t_tx dqs_c_tx c4 cw
+ dq_rx dqs_t_rx dqs_c_rx en_rx rst_rx dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ s0c0 s0c1 s0c2 s0c3 s0c4 s1c0 s1c1 s1c2 s1c3 s1c4 q0 q1 q2 q3 q4 q5 q6 q7 ck250
+ VDD_CLK VDD_SER VDD_DQ VDD_DQS VDD_STB VDD_RX VSS
Xtx ck_p ck_n rst d0 d1 d2 d3 d4 d5 d6 d7 en_b dq_tx dqs_t_tx dqs_c_tx c4 cw
+ VDD_CLK VDD_SER VDD_DQ VDD_DQS VSS tx
Xrx dq_rx dqs_t_rx dqs_c_rx en_rx rst_rx dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ s0c0 s0c1 s0c2 s0c3 s0c4 s1c0 s1c1 s1c2 s1c3 s1c4 q0 q1 q2 q3 q4 q5 q6 q7 ck250
+ VDD_STB VDD_RX VSS rx
.ends wendqs_lane
