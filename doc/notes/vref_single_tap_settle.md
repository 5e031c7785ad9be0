# vref: one tap stepped alone settles more slowly than the bench's figure

**Seen.** `benches/blocks/vref_tb.sp` steps vref0 and vref1 full scale at the
same instant in opposite directions, and reads settling to half a step in at
most 20 / 29 / 13.5 ns (tt / ss / ff). The training moves one tap while the
other holds. Scratch copies of the bench at ss (schematic, netlists of commit
15e557d, samplers clocked as in the bench, 60 to 65 CPU s a run), with the
bench's code decoder replaced by one stepped tap and one held, read each
output at its sampler's decision instants against its value about 129 ns after
the change. With vref1 held at code 16 and vref0 stepped 0 to 31, vref0 is
32.1 mV short 29 ns after the change and 10.1 mV short at 59 ns, and it is
within half a step (6.1 mV) only from 72 ns. The held vref1 falls by up to 43
mV and is back within half a step from 72.5 ns. The datasheet gives the other
steps (Leaf blocks, "Reference ladder settling"). A copy with both samplers
removed gave the same 72 ns, so the samplers' kickback is not the cause.

**Cause.** The two outputs share the ladder. An ac run of the same deck (vref0
at 31, vref1 at 16, samplers removed, current injected at vref0) gives 6.0
kohm at vref0 and 2.55 kohm from vref0 to vref1 at low frequency. A step of
one tap pulls the ladder, so it drives both outputs in common, and that mode
returns through both trees and the ladder (about 8.5 kohm). The deviations
decay with a time constant of 25 to 28 ns between 29 and 75 ns after the
change, which takes about 3 pF an output: the 1.17 pF MIM and about 2 pF more.
Without the MIMs, vref0's impedance between 4 and 10 MHz still falls as if a
13 to 15 ns time constant stood behind its 6 kohm; removing the ladder's poly
capacitance (the kit's `cap_p2ps`) as well shortens that by about a sixth, so
most of it lies elsewhere, presumably in the tap trees' devices, which were
not taken apart here. Opposite steps drive mostly the difference of the
outputs (about 3.5 kohm), which agrees with the bench's faster 29 ns.

**What it costs now.** At ss the training's large moves of a tap (the trim's
16 to 0 and 31 to 0, S0's tap to its trim while S1's goes 16 to 0, and S1's
tap into the edges step) leave every tap that the next point counts within
half a step 44 to 68.5 ns after the change, and a point's first decision is
sampled at least 70 ns after it. That margin of 1.5 ns was not run at tt or
ff.

**Fix (proposed, neither made nor simulated).** Scan the trim's second pattern
down from tap 31, so that no move of the trimmed tap is larger than 16 codes;
or lower the trees' resistance (wider gates at the output levels, which the
tree's lean sizing traded for MOS count, `vref_lean.md`); or raise SETTLE,
which costs 8 ns a point a cycle. No attempt has been made; the datasheet
target stays unmet (pending row `vref_single_tap_settle`).
