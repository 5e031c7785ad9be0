# tx_ser: q lagged the strobe replicas by up to 32 ps at ss

**Failure.** With the final 2:1 built from two clocked inverters (clock
devices next to the output), tx_ser_tb at ss gave q rising edges 24 to 32 ps
after the matching qs_t edge, while q falling edges matched within 3 ps
(15 ps at tt, 11 ps at ff). The replicas exist to make this skew zero.

**Cause.** Data-history charge sharing. The stack node between a clocked
inverter's data and clock devices floats while that input is deselected and
keeps a charge that depends on earlier data. In the replicas the data is
constant, so the node always sits at the state that helps the edge; in q it
does not. At the enabling edge that charge is shared onto the mux node: the
replica's node fell 0.17 V further in the first 20 ps.

**Fix.** Final 2:1 (q and both replicas) as a static inverter per input, a
transmission gate per input onto one node, and an output inverter: no
floating stack node, so the edge depends only on the present data. This first
left a 22 ps rise/fall imbalance (qs_t duty 52.2 %, qs_c vs qs_t 22 ps); data
inverter and pass-gate PMOS 3x the NMOS (1.5/4.5) balanced it. q vs qs_t at
ss: -0.1 to +2.6 ps (64-bit tuning run), qs_c vs qs_t 0.2 ps, duty 50.05 %.
