# tx_clkgen: one inverter per clock phase moved qs_t's duty and q's edges

**Failure.** Lean cut, c1 = !ck_n and c1b = !ck_p by one inverter each (5/10) with
a 1/4 cross-coupled pair: tx_ser_tb at tt gave c1 duty 48.8 %, c1b falling 15 ps
before c1 rose, qs_t duty 49.55 %, and q rising edges taken at c1 rising 4.5 ps
after the matching qs_t edge (falling edges 0 ps).

**Cause.** In one inverter the rising edge is set by the P device alone and the
falling edge by the N alone, so the duty follows the P/N strength ratio, which
moves with the corner. c1 also carries the /2 stage's clock on top of the three
final 2:1s, so it was slower than c1b. In the final 2:1 a rising q at c1 rising
comes through the pass gate's N (gate c1) and qs_t's falling edge through its P
(gate c1b): the c1/c1b skew becomes q-to-qs_t skew.

**Fix.** Two inverters per phase (c1 from ck_p, c1b from ck_n), so each edge passes
one P and one N; the c1 side's first stage 1.85/4.2 against 1.5/3.5 on the c1b
side, c1 driver N 5.5/P 12 against 5/12. The first stages load the 50 ohm clock
source with about 9 fF. qs_t duty 50.32 % (tt), 50.13 % (ss), 50.45 % (ff); q minus
qs_t -1.6 to +2.1 ps (tt), -1.6 to +1.0 ps (ss), -1.9 to +2.3 ps (ff). Cost: 4 MOS.
