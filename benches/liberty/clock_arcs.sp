* wendqs Liberty: c4 and cw against their load, ck_p and ck_n input charge
* Two copies of tx_clkgen with tx_ser on c4: copy a sweeps the load on c4, copy b the load on cw
* (cw's divider is clocked by c4, so each sweep keeps the other pin at its nominal 10 fF).
* stim.sp (written by wendqs/liberty.py) sets the swept load.  Clocks and reset as in capture.sp;
* the serialisers' data inputs are held low.
.include stim.sp
Vclk vdd_clk 0 {vdd}
Vser vdd_ser 0 {vdd}
Vckp ckp_s 0 PULSE(0 {vdd} 0.975n 50p 50p 450p 1n)
Rckp ckp_s ck_p 50
Vckn ckn_s 0 PULSE({vdd} 0 0.975n 50p 50p 450p 1n)
Rckn ckn_s ck_n 50
Vckpb ckpb_s 0 PULSE(0 {vdd} 0.975n 50p 50p 450p 1n)
Rckpb ckpb_s ck_pb 50
Vcknb cknb_s 0 PULSE({vdd} 0 0.975n 50p 50p 450p 1n)
Rcknb cknb_s ck_nb 50
Vrst rst_s 0 PWL(0 {vdd} 2.225n {vdd} 2.275n 0)
Rrst rst_s rst 1k
Rlow low 0 1k

Xclka ck_p ck_n rst c1a c1ba c2a c2ba c4a c4ba cwa vdd_clk 0 tx_clkgen
Xsera low low low low low low low low c1a c1ba c2a c2ba c4a c4ba qa qsta qsca vdd_ser 0 tx_ser
Cc4a c4a 0 {load}
Ccwa cwa 0 10f
Cqa qa 0 20f
Cqsta qsta 0 20f
Cqsca qsca 0 20f

Xclkb ck_pb ck_nb rst c1b c1bb c2b c2bb c4b c4bb cwb vdd_clk 0 tx_clkgen
Xserb low low low low low low low low c1b c1bb c2b c2bb c4b c4bb qb qstb qscb vdd_ser 0 tx_ser
Cc4b c4b 0 10f
Ccwb cwb 0 {load}
Cqb qb 0 20f
Cqstb qstb 0 20f
Cqscb qscb 0 20f

.control
set wr_singlescale
set wr_vecnames
tran 10p 10n
wrdata clock_arcs.txt v(vdd_clk) v(ck_p) v(ck_n) v(c4a) v(cwb) i(vckp) i(vckn)
.endc
.end
