# deser (lean): ck250 fell 170 to 320 ps before the word moved

**Seen.** In the first lean cut ck250 was J1 retimed by a latch open while ck
was low, and the word latch's enable was a NOR3 with three series pfets.  At tt
q0..q7 changed 170 to 315 ps after ck250 fell and setup to ck250's rise was
1.65 ns, not about 2 ns.

**Cause.** Two unrelated paths from the falling edge of ck: the ck250 latch (one
stage) and the enable (inverter, NOR3 pull-up through three pfets, inverter),
about 250 ps slower.

**Fix.** ck250 from a NAND set-reset latch reset by the word latch's own enable
(enWb) and set by slot B's; enables as an nfet stack (fast pull-down).  q now
moves -45 to +25 ps from ck250's fall; setup and hold 1.86 to 2.03 ns.
