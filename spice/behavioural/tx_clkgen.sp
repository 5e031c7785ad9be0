* tx_clkgen, behavioural stand-in (never signed off): ideal comparator on the
* input clock, toggle dividers c2 = c1/2, c4 = c2/2, cw = c4/2 on rising edges,
* held at 0 while rst is high.
.subckt tx_clkgen ck_p ck_n rst c1 c1b c2 c2b c4 c4b cw VDD VSS
Bin ckd VSS V = v(VDD,VSS) * 0.5 * (1 + tanh(40 * (v(ck_p) - v(ck_n))))
Ain [ckd rst] [dc1 drst] bh_adc
Aone one bh_one
At2 one dc1 NULL drst dc2 dc2b bh_tff
At4 one dc2 NULL drst dc4 dc4b bh_tff
Atw one dc4 NULL drst dcw dcwb bh_tff
Ainv dc1 dc1b bh_inv
Aout [dc1 dc1b dc2 dc2b dc4 dc4b dcw] [c1 c1b c2 c2b c4 c4b cw] bh_dac
.ends tx_clkgen
