* strobe_edges: TX through both strobe routes and pads to the strobe receiver, for the strobe's crosstalk responses
*
* The whole TX (spice/tx.sp) sends the strobe pair over two routes, each between two bench
* neighbours (ag3, ag4 beside DQS_t, ag5, ag6 beside DQS_c, as in benches/lane.sp), and the RX
* end is the lane's: both pads and the strobe receiver.  ck carries 20 fF for the delay line's
* input and its wire.  The DQ driver sees only its TX pad, and its bits stay at 0.
* stim.sp (written by wendqs/blocks.py) holds the route, the word-side bits, reset, segment B's
* enable, the receiver's enable, the neighbours and the .tran line.
.include spice/tx.sp
.include stim.sp
.options klu reltol=2e-3 trtol=10

Vclk VDD_CLK 0 {vdd}
Vser VDD_SER 0 {vdd}
Vdq  VDD_DQ  0 {vdd}
Vdqs VDD_DQS 0 {vdd}
Vstb VDD_STB 0 {vdd}

* The 1 GHz forwarded clock from the bench: 50 ohm source, 50 ps edges (as benches/lane.sp)
Vckp ckp_s 0 PULSE(0 {vdd} {tck0} 50p 50p 450p 1n)
Vckn ckn_s 0 PULSE({vdd} 0 {tck0} 50p 50p 450p 1n)
Rckp ckp_s ck_p 50
Rckn ckn_s ck_n 50

Xtx ck_p ck_n rst d0 d1 d2 d3 d4 d5 d6 d7 en_b dq_tx dqs_t_tx dqs_c_tx c4 cw
+ VDD_CLK VDD_SER VDD_DQ VDD_DQS 0 tx
Cw_c4 c4 0 50f
Cw_cw cw 0 20f

* The strobe routes, each victim between two neighbours
Xrdst ag3_tx dqs_t_tx ag4_tx ag3_rx dqs_t_rx ag4_rx route
Xrdsc ag5_tx dqs_c_tx ag6_tx ag5_rx dqs_c_rx ag6_rx route

* RX end of the strobe routes, as in spice/rx.sp
Xpst dqs_t_rx st_in VDD_STB 0 pad_esd
Xpsc dqs_c_rx sc_in VDD_STB 0 pad_esd
Xrxs st_in sc_in en_rx ck ckb VDD_STB 0 rx_strobe
Cw_ck ck 0 20f

.save v(ck_p) v(dqs_t_tx) v(dqs_c_tx) v(st_in) v(sc_in) v(ck) v(ag3_tx) v(ag4_tx) v(ag5_tx) v(ag6_tx)

.control
run
set wr_singlescale
set wr_vecnames
wrdata strobe_edges.dat v(ck_p) v(dqs_t_tx) v(dqs_c_tx) v(st_in) v(sc_in) v(ck)
+ v(ag3_tx) v(ag4_tx) v(ag5_tx) v(ag6_tx)
.endc
.end
