* tx_ser, behavioural stand-in (never signed off): capture on c4 rising, then
* the 8:4 / 4:2 / 2:1 mux tree; q sends d0 first.  qs_t and qs_c follow c1.
.subckt tx_ser d0 d1 d2 d3 d4 d5 d6 d7 c1 c1b c2 c2b c4 c4b q qs_t qs_c VDD VSS
Ain [d0 d1 d2 d3 d4 d5 d6 d7 c1 c2 c4] [i0 i1 i2 i3 i4 i5 i6 i7 k1 k2 k4] bh_adc
Ar0 i0 k4 NULL NULL b0 nb0 bh_dff
Ar1 i1 k4 NULL NULL b1 nb1 bh_dff
Ar2 i2 k4 NULL NULL b2 nb2 bh_dff
Ar3 i3 k4 NULL NULL b3 nb3 bh_dff
Ar4 i4 k4 NULL NULL b4 nb4 bh_dff
Ar5 i5 k4 NULL NULL b5 nb5 bh_dff
Ar6 i6 k4 NULL NULL b6 nb6 bh_dff
Ar7 i7 k4 NULL NULL b7 nb7 bh_dff
Aout [b0 b1 b2 b3 b4 b5 b6 b7 k1 k2 k4] [a0 a1 a2 a3 a4 a5 a6 a7 ac1 ac2 ac4] bh_dac
* 8:4 on c4: s_k = c4 ? b_k : b_(k+4)
Bs0 s0 VSS V = v(ac4) > 0.5*v(VDD) ? v(a0) : v(a4)
Bs1 s1 VSS V = v(ac4) > 0.5*v(VDD) ? v(a1) : v(a5)
Bs2 s2 VSS V = v(ac4) > 0.5*v(VDD) ? v(a2) : v(a6)
Bs3 s3 VSS V = v(ac4) > 0.5*v(VDD) ? v(a3) : v(a7)
* 4:2 on c2: u_j = c2 ? s_j : s_(j+2)
Bu0 u0 VSS V = v(ac2) > 0.5*v(VDD) ? v(s0) : v(s2)
Bu1 u1 VSS V = v(ac2) > 0.5*v(VDD) ? v(s1) : v(s3)
* 2:1 on c1, with output edges of 40 ps
Bq qi VSS V = v(ac1) > 0.5*v(VDD) ? v(u0) : v(u1)
Rq qi q 1k
Cq q VSS 40f
Bt ti VSS V = v(ac1) > 0.5*v(VDD) ? v(VDD) : 0
Rt ti qs_t 1k
Ct qs_t VSS 40f
Bc ci VSS V = v(ac1) > 0.5*v(VDD) ? 0 : v(VDD)
Rc ci qs_c 1k
Cc qs_c VSS 40f
.ends tx_ser
