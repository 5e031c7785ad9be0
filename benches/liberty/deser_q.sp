* wendqs Liberty: deser q0..q7 after ck250's falling edge, against their load
* ck/ckb: 1 GHz through 100 ohm with 40 ps ramps, as the delay line's output stage drives them.
* d0 and d1 come from the samplers' latches through 1 kohm, 150 ps after each ck and ckb rising
* edge, and each holds four bits high then four low, so every q toggles on every word whatever
* the word alignment.  rst falls at 2.25 ns, mid-way between clock edges.
* stim.sp (written by wendqs/liberty.py) sets the load on every q; ck250 carries 50 fF of clock tree.
.include stim.sp
Vdd vdd 0 {vdd}
Vrst rst_s 0 PWL(0 {vdd} 2.23n {vdd} 2.27n 0)
Rrst rst_s rst 1k
Vck ck_s 0 PULSE(0 {vdd} 0.98n 40p 40p 460p 1n)
Rck ck_s ck 100
Vckb ckb_s 0 PULSE({vdd} 0 0.98n 40p 40p 460p 1n)
Rckb ckb_s ckb 100
Vd0 d0_s 0 PULSE(0 {vdd} 1.13n 40p 40p 3.96n 8n)
Rd0 d0_s d0 1k
Vd1 d1_s 0 PULSE(0 {vdd} 1.63n 40p 40p 3.96n 8n)
Rd1 d1_s d1 1k

Xde d0 d1 ck ckb rst q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd 0 deser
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
tran 10p 14n
wrdata deser_q.txt v(vdd) v(ck250) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
