* deser, behavioural stand-in (never signed off): d0 retimed on ck falling,
* d1 on ck rising; two 4-bit shift registers; ck250 = ck/4 on rising edges;
* the word q0..q7 (time order) is loaded on ck250's falling edge.
.subckt deser d0 d1 ck ckb rst q0 q1 q2 q3 q4 q5 q6 q7 ck250 VDD VSS
Ain [d0 d1 ck ckb rst] [e0 e1 k kb r] bh_adc
* retime: S0 bits on ck falling (latch open while ck low, modelled as a flop), S1 bits on ck rising
Ar0 e0 kb NULL r f0 f0b bh_dff
Ar1 e1 k NULL r f1 f1b bh_dff
* S0 bit retimed at falling edge n pairs with the S1 bit of that same falling edge (taken at rising n+1)
Aa0 f0 k NULL r g0 g0b bh_dff
* shift registers on ck rising: even (S0) and odd (S1)
As0 g0 k NULL r e_a e_ab bh_dff
As1 e_a k NULL r e_b e_bb bh_dff
As2 e_b k NULL r e_c e_cb bh_dff
As3 e_c k NULL r e_d e_db bh_dff
At0 f1 k NULL r o_a o_ab bh_dff
At1 o_a k NULL r o_b o_bb bh_dff
At2 o_b k NULL r o_c o_cb bh_dff
At3 o_c k NULL r o_d o_db bh_dff
* dividers on ck rising
Aone one bh_one
Ad2 one k NULL r k2 k2b bh_tff
Ad4 one k2 NULL r k4 k4b bh_tff
* word register on ck250 falling (k4b rising): oldest bit is e_d
Aw0 e_d k4b NULL r w0 w0b bh_dff
Aw1 o_d k4b NULL r w1 w1b bh_dff
Aw2 e_c k4b NULL r w2 w2b bh_dff
Aw3 o_c k4b NULL r w3 w3b bh_dff
Aw4 e_b k4b NULL r w4 w4b bh_dff
Aw5 o_b k4b NULL r w5 w5b bh_dff
Aw6 e_a k4b NULL r w6 w6b bh_dff
Aw7 o_a k4b NULL r w7 w7b bh_dff
Aout [w0 w1 w2 w3 w4 w5 w6 w7 k4] [q0 q1 q2 q3 q4 q5 q6 q7 ck250] bh_dac
.ends deser
