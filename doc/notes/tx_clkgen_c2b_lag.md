# tx_clkgen (lean): c2b lagged c2 by 60 to 75 ps

**Failure.** With c2b = !c2 (3/6 inverter), with or without a cross-coupled pair
(0.84/1.68) on c2/c2b, c2b lagged c2 by 57 ps (tt) and 76 ps (ss). The 4:2
stage's clocked inverters switch on the later of c2 and c2b, so the 4:2 output
(the final 2:1's direct input) settled only 129 ps before c1 fell at ss.

**Cause.** c2 is the heaviest divider net (4:2 stage, /4 clock, wire, about 50 fF)
and its edges are slow; an inverter on c2 starts only when c2 is half-way. A
small cross-coupled pair cannot pull a 40 fF net by 60 ps.

**Fix.** c2b from the TSPC output QB through a light pre-driver (1.5/3) and a
driver as strong as c2's (4/8); no cross-couple. c2b lags c2 by 44 ps (tt), 59 ps
(ss), 33 ps (ff); setup of the 4:2 output to c1 falling 134 ps at ss, 217 ps at tt.
The one-inverter lag remains: a second TSPC output of the right sense would need a
second stage 3 and a static node, more MOS than it saves here.
