# rx_strobe: duty error 5.5 ps at ss_cold

Failure (`make crossed`, `benches/blocks/rx_strobe_tb.sp`, schematic): at ss_cold the duty
error of ck was -4.4 to -5.5 ps over the four input cases (ckb the same), against 5 ps. The
other crossed corners gave at most 2.2 ps. ss_rclow and ff_rchigh read exactly as ss and ff,
because the block holds no resistor or capacitor of the kit.

Cause: the output inverters (XMP4p/XMN4p and XMP4n/XMN4n, 4.5/2 um into 20 fF) sit after
the cross-coupled pair, so their own rise and fall difference reaches ck unpaired. The
stages before the pair are balanced at the locked corners and leave a few ps the other
way. At ss, -40 C and 1.71 V the PMOS has the least gate drive of any corner. Stage delays
on ck's two edges (case A, scratch run):

| corner | output stage, ck rise (ps) | output stage, ck fall (ps) | ck high time (ps) |
|---|---|---|---|
| tt | 50.4 | 44.5 | 499.0 |
| ss | 58.7 | 61.9 | 499.6 |
| ff | 41.1 | 33.6 | 499.7 |
| ss_cold | 71.6 | 49.9 | 494.8 |
| ff_hot_low | 42.0 | 47.3 | 502.0 |

The earlier stages take back 16.5 of the 21.7 ps at ss_cold and leave -5.2 ps.

Fix (made in `xschem/rx_strobe.sch`): the output PMOS XMP4p and XMP4n are widened from 4.5
to 4.65 um, with L, the NMOS and every other device unchanged. This moves the duty error
of every corner by +1.0 to +1.6 ps and centres the spread of the seven corners (7.3 ps wide)
on zero. The change was first simulated in a scratch copy at all seven corners, which gave
exactly the figures below.
Cross-coupling ck and ckb with a third inverter pair (1.5/0.6 um) was tried earlier and made
ss_cold worse (-12 ps).

Figures on the schematic, before and after the change. The locked corners come from
`.venv/bin/python -m wendqs.spice --corner C benches/blocks/rx_strobe_tb.sp` (after) and
the same bench on the netlist before the change (before). The crossed corners come from
`make crossed` (before) and `.venv/bin/python -m wendqs.crossed --blocks vref,rx_strobe`
(after). Duty error is over the four cases, ck and ckb.

| corner | duty error before (ps) | duty error after (ps) | ck/ckb skew after, largest (ps) | delay after (ps) |
|---|---|---|---|---|
| tt | -1.28 to -0.69 | -0.12 to 0.47 | 0.47 | 238-285 |
| ss | -0.98 to -0.12 | 0.36 to 1.22 | 1.21 | 294-340 |
| ff | -0.44 to -0.03 | 0.59 to 1.00 | 1.00 | 192-235 |
| ss_cold | **-5.49** to -4.37 | -3.94 to -2.81 | 3.92 | 286-347 |
| ff_hot_low | 1.61 to 2.15 | 2.76 to 3.31 | 3.31 | 226-261 |
| ss_rclow | as ss | as ss | 1.21 | 294-340 |
| ff_rchigh | as ff | as ff | 1.00 | 192-235 |

The delay moved by at most 1 ps, the supply power by 2 uW (590 / 548 / 647 uW at tt / ss /
ff) and the input capacitance not at all. The block now meets its 5 ps target at every
corner, with 1.06 ps to spare at ss_cold and 1.69 ps at ff_hot_low. That margin is all that
is left for mismatch between the two chains, which has not been simulated.
