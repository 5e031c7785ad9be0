* rx_strobe, behavioural stand-in (never signed off): ideal comparator, 20 ps edges.
.subckt rx_strobe in_p in_n en ck ckb VDD VSS
Bck cki VSS V = v(en) > 0.5*v(VDD) ? v(VDD) * 0.5 * (1 + tanh(40 * (v(in_p) - v(in_n)))) : 0
Rck cki ck 1k
Cck ck VSS 20f
Bckb ckbi VSS V = v(VDD) - v(cki)
Rckb ckbi ckb 1k
Cckb ckb VSS 20f
.ends rx_strobe
