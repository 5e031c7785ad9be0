* wendqs Liberty: tx_ser capture of d0..d7 on c4, with tx_clkgen making c4
* stim.sp (written by wendqs/liberty.py) holds the d0..d7 sources behind their 1 kohm.
* ck_p/ck_n run at 1 GHz from 0.975 ns through 50 ohm with 50 ps ramps; rst falls at 2.25 ns,
* so c4 first rises after the ck_p edge at 3 ns and then every 4 ns.
Vclk vdd_clk 0 {vdd}
Vser vdd_ser 0 {vdd}
Vckp ckp_s 0 PULSE(0 {vdd} 0.975n 50p 50p 450p 1n)
Rckp ckp_s ck_p 50
Vckn ckn_s 0 PULSE({vdd} 0 0.975n 50p 50p 450p 1n)
Rckn ckn_s ck_n 50
Vrst rst_s 0 PWL(0 {vdd} 2.225n {vdd} 2.275n 0)
Rrst rst_s rst 1k
.include stim.sp

Xclk ck_p ck_n rst c1 c1b c2 c2b c4 c4b cw vdd_clk 0 tx_clkgen
Xser d0 d1 d2 d3 d4 d5 d6 d7 c1 c1b c2 c2b c4 c4b q qs_t qs_c vdd_ser 0 tx_ser

* nominal loads: the logic's clock roots on c4 and cw, the driver inputs on q and the replicas
Cc4 c4 0 10f
Ccw cw 0 10f
Cq q 0 20f
Cqst qs_t 0 20f
Cqsc qs_c 0 20f

.control
set wr_singlescale
set wr_vecnames
tran 10p 26.5n
wrdata capture.txt v(vdd_ser) v(c4) v(q) v(qs_t) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ i(vd0) i(vd1) i(vd2) i(vd3) i(vd4) i(vd5) i(vd6) i(vd7)
.endc
.end
