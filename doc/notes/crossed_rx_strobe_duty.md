# rx_strobe: duty error 5.5 ps at ss_cold

Failure (`make crossed`, `benches/blocks/rx_strobe_tb.sp`, schematic): at ss_cold the duty
error of ck is -4.4 to -5.5 ps over the four input cases (ckb the same), against 5 ps. The
other crossed corners give at most 2.2 ps. ss_rclow and ff_rchigh read exactly as ss and ff,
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

Fix (proposed, not made): widen the output PMOS (XMP4p and XMP4n) from 4.5 to 4.65 um. In
a scratch copy the duty error over the four input cases was -0.1 to 0.5 ps (tt), 0.4 to
1.2 ps (ss), 0.6 to 1.0 ps (ff), -3.9 to -2.8 ps (ss_cold) and 2.8 to 3.3 ps (ff_hot_low),
with delay and power unchanged within 1 ps and 2 uW. This centres the spread of the seven
corners (7.3 ps wide) but leaves about 1 ps for mismatch between the chains. Cross-coupling
ck and ckb with a third inverter pair (1.5/0.6 um) was tried and made ss_cold worse
(-12 ps).
