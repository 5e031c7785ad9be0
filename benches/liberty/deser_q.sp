* wendqs Liberty: deser q0..q7 after ck250's falling edge, on rx's own samplers
* The samplers and the deserialiser as spice/rx.sp instantiates them, with its wire estimates:
* S0 decides on cks rising, S1 on cksb rising, and their outputs are deser's d0 and d1, so the
* last bit of every word (S1's) reaches the word latch as late as S1 makes it.
* stim.sp (written by wendqs/liberty.py) sets the strobe pair (1 GHz sources ck_s and ckb_s, each
* through 100 ohm as the delay line's output stage drives them, with the ramps of the run), dq_in
* (PRBS7 at 2 Gb/s through 50 ohm, 80 ps ramps, each bit centred on its strobe edge), the two taps,
* the load on every q and the run's .tran.  Each tap is a source behind 5 kohm with 1.2 pF at the
* pin, as a ladder tap and its MIM.
* rst falls at 2.25 ns, mid-way between clock edges.  ck250 carries 50 fF of clock tree.
.include stim.sp
Vdd vdd 0 {vdd}
Vrst rst_s 0 PWL(0 {vdd} 2.23n {vdd} 2.27n 0)
Rrst rst_s rst 1k
Rck ck_s cks 100
Rckb ckb_s cksb 100
Rdq dq_s dq_in 50
Rt0 tap0_s vref0 5k
Ct0 vref0 0 1.2p
Rt1 tap1_s vref1 5k
Ct1 vref1 0 1.2p

Xs0 dq_in vref0 cks q_s0 qb_s0 vdd 0 sampler
Xs1 dq_in vref1 cksb q_s1 qb_s1 vdd 0 sampler
Xde q_s0 q_s1 cks cksb rst q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd 0 deser
* rx's wire estimates on these nets
Cw_dqin dq_in 0 12f
Cw_cks cks 0 8f
Cw_cksb cksb 0 8f
Cw_qs0 q_s0 0 4f
Cw_qs1 q_s1 0 4f
Cq0 q0 0 {load}
Cq1 q1 0 {load}
Cq2 q2 0 {load}
Cq3 q3 0 {load}
Cq4 q4 0 {load}
Cq5 q5 0 {load}
Cq6 q6 0 {load}
Cq7 q7 0 {load}
Cck250 ck250 0 50f

.control
set wr_singlescale
set wr_vecnames
run
wrdata deser_q.txt v(vdd) v(ck250) v(cks) v(cksb) v(q_s0) v(q_s1) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
