* wendqs lane: one DQ and the strobe pair over an interposer route
*
* TX (spice/tx.sp) -> three coupled routes, each victim between two bench
* aggressors -> RX (spice/rx.sp).  The bench script (wendqs/lane.py) writes
* stim.sp beside this deck: the route (subckt route, a wrapper of
* build/channel/route_long.sp or route_short.sp), the word-side PRBS7 bits,
* the aggressors, reset, segment B's enable, the delay and vref codes and the
* .tran line.
* Every stimulus is a bench source with real edges through a real source
* impedance; nothing ideal stands inside or between the IP's blocks.
.include spice/tx.sp
.include spice/rx.sp
.include stim.sp
* Solver: KLU, reltol 2e-3, trtol 10.  Against ngspice's defaults these moved
* every clock and data crossing of 14 ns of the lane at tt by under 1 ps and
* saved about 30 % of the time.
.options klu reltol=2e-3 trtol=10

* Supplies, split per block group so that energy can be booked per DQ
Vclk VDD_CLK 0 {vdd}
Vser VDD_SER 0 {vdd}
Vdq  VDD_DQ  0 {vdd}
Vdqs VDD_DQS 0 {vdd}
Vstb VDD_STB 0 {vdd}
Vrx  VDD_RX  0 {vdd}

* The 1 GHz forwarded clock from the bench: 50 ohm source, 50 ps edges
Vckp ckp_s 0 PULSE(0 {vdd} {tck0} 50p 50p 450p 1n)
Vckn ckn_s 0 PULSE({vdd} 0 {tck0} 50p 50p 450p 1n)
Rckp ckp_s ck_p 50
Rckn ckn_s ck_n 50

Xtx ck_p ck_n rst d0 d1 d2 d3 d4 d5 d6 d7 en_b dq_tx dqs_t_tx dqs_c_tx c4 cw
+ VDD_CLK VDD_SER VDD_DQ VDD_DQS 0 tx
* Word clock loads: the word-side logic's clock tree (estimate)
Cw_c4 c4 0 50f
Cw_cw cw 0 20f

* Routes: victim in the middle, a bench aggressor on each side
Xrdq  ag1_tx dq_tx    ag2_tx ag1_rx dq_rx    ag2_rx route
Xrdst ag3_tx dqs_t_tx ag4_tx ag3_rx dqs_t_rx ag4_rx route
Xrdsc ag5_tx dqs_c_tx ag6_tx ag5_rx dqs_c_rx ag6_rx route

Xrx dq_rx dqs_t_rx dqs_c_rx en_rx rst_rx
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ s0c0 s0c1 s0c2 s0c3 s0c4 s1c0 s1c1 s1c2 s1c3 s1c4
+ q0 q1 q2 q3 q4 q5 q6 q7 ck250
+ VDD_STB VDD_RX 0 rx
* RX word outputs: a flop input each, and the RX logic's clock tree (estimates)
Cw_q0 q0 0 5f
Cw_q1 q1 0 5f
Cw_q2 q2 0 5f
Cw_q3 q3 0 5f
Cw_q4 q4 0 5f
Cw_q5 q5 0 5f
Cw_q6 q6 0 5f
Cw_q7 q7 0 5f
Cw_ck250 ck250 0 50f

* keep only what is written: the whole deck saved takes about 1 GB a run
.save v(ck_p) v(ck_n) v(c4) v(rst) v(xtx.q) v(dq_tx) v(xrx.dq_in) v(xrx.vref0)
.save v(xrx.vref1) v(xrx.st_in) v(xrx.sc_in) v(xrx.ck) v(xrx.cks) v(xrx.cksb) v(xrx.q_s0) v(xrx.q_s1)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(ck250) i(vclk) i(vser) i(vdq) i(vdqs) i(vstb) i(vrx)
* the strobe's TX pads and one neighbour on each route type, for the pads'
* extremes and the neighbours' alignment
.save v(dqs_t_tx) v(dqs_c_tx) v(ag1_tx) v(ag3_tx)

.control
run
set wr_singlescale
set wr_vecnames
wrdata lane.dat v(ck_p) v(ck_n) v(c4) v(rst) v(xtx.q) v(dq_tx) v(xrx.dq_in) v(xrx.vref0) v(xrx.vref1)
+ v(xrx.st_in) v(xrx.sc_in) v(xrx.ck) v(xrx.cks) v(xrx.cksb) v(xrx.q_s0) v(xrx.q_s1)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(ck250)
+ i(vclk) i(vser) i(vdq) i(vdqs) i(vstb) i(vrx)
+ v(dqs_t_tx) v(dqs_c_tx) v(ag1_tx) v(ag3_tx)
.endc
.end
