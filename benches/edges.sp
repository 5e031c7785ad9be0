* edges: TX through one route and both pads to the sampler input, for edge and crosstalk responses
*
* The whole TX (spice/tx.sp) sends the victim's bits over the DQ route, the neighbours are bench
* sources, and the RX end is what loads dq_in in the lane: the pad, both samplers' inputs and the
* wire estimate of spice/rx.sp.  The rest of the RX (strobe receiver, delay line, vref, deser) is
* left out.  Both samplers' clocks are held low (reset) through 1 kohm, so that dq_in carries no
* kickback and the responses stay those of the channel; ref sits at VDD/2 behind the vref tap's
* 6 fF of wire and a 5 kohm bench source (about the tap tree's output resistance).
* The DQS drivers run as in the lane but see only their TX pads.
* stim.sp (written by wendqs/blocks.py) holds the route, the word-side bits, reset, segment B's
* enable, the neighbours and the .tran line.
.include spice/tx.sp
.include stim.sp
.options klu reltol=2e-3 trtol=10

Vclk VDD_CLK 0 {vdd}
Vser VDD_SER 0 {vdd}
Vdq  VDD_DQ  0 {vdd}
Vdqs VDD_DQS 0 {vdd}
Vrx  VDD_RX  0 {vdd}

* The 1 GHz forwarded clock from the bench: 50 ohm source, 50 ps edges (as benches/lane.sp)
Vckp ckp_s 0 PULSE(0 {vdd} {tck0} 50p 50p 450p 1n)
Vckn ckn_s 0 PULSE({vdd} 0 {tck0} 50p 50p 450p 1n)
Rckp ckp_s ck_p 50
Rckn ckn_s ck_n 50

Xtx ck_p ck_n rst d0 d1 d2 d3 d4 d5 d6 d7 en_b dq_tx dqs_t_tx dqs_c_tx c4 cw
+ VDD_CLK VDD_SER VDD_DQ VDD_DQS 0 tx
Cw_c4 c4 0 50f
Cw_cw cw 0 20f

* The DQ route, victim between the two neighbours
Xrdq ag1_tx dq_tx ag2_tx ag1_rx dq_rx ag2_rx route

* RX end of the DQ route, as in spice/rx.sp
Xpdq dq_rx dq_in VDD_RX 0 pad_esd
Cw_dqin dq_in 0 12f
Vckl ckl_s 0 0
Rck0 ckl_s cks 1k
Rck1 ckl_s cksb 1k
Vref ref_s 0 {vdd/2}
Rref0 ref_s vref0 5k
Rref1 ref_s vref1 5k
Cw_vref0 vref0 0 6f
Cw_vref1 vref1 0 6f
Xs0 dq_in vref0 cks q_s0 qb_s0 VDD_RX 0 sampler
Xs1 dq_in vref1 cksb q_s1 qb_s1 VDD_RX 0 sampler
Cw_qs0 q_s0 0 4f
Cw_qs1 q_s1 0 4f

* keep only what is written: the whole deck saved takes about 1 GB a run
.save v(ck_p) v(c4) v(xtx.q) v(dq_tx) v(dq_in) v(ag1_tx) v(ag2_tx)

.control
run
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(ck_p) v(c4) v(xtx.q) v(dq_tx) v(dq_in) v(ag1_tx) v(ag2_tx)
.endc
.end
