# vref: 680 MOS made the lane too slow; back to a tree, now with wide TGs

**Seen.** The lane bench simulates every block in ngspice, and its cost is close to the number
of MOS instances times the time points, static ones included. vref had 680 MOS (per output a
5-to-32 decoder: code buffers, NOR predecoders, a NAND2 and an inverter a tap, one TG a tap),
though it does nothing while the lane runs: the largest single block of the lane.

**Cause.** The decoder was the fix for a 5-level TG tree that did not settle in 64 ns
(`vref_tap_tree_resistance.md`). That tree failed because its TGs were narrow (n 1 / p 2 um at
the leaves, about 11 kohm each near mid-rail) and the ladder was 6.4 kohm seen from mid-scale,
not because it was a tree. A wide device is one instance however wide it is.

**Fix.** One 5-level binary TG tree per output again (62 TGs, bit 0 at the leaves) with its 5
code inverters: 134 MOS an output, 268 in all (was 680).
- TG widths grow toward the output as 1/sqrt(TG count at the level), which gives the least
  gate area for a given series resistance: n 6/8/10/14/20 um, p twice that. Worst near mid-rail
  at ss the five are about 1.5 + 1.1 + 0.9 + 0.65 + 0.45 = 4.6 kohm.
- The ladder unit went from W 12 L 5.5 (185 ohm) to W 24 L 4.5 (79 ohm, body 64 + head 14):
  139 units = 10.9 kohm, 165 uA at tt, 207 uA at ff, 131 uA at ss; 2.7 kohm seen from mid-scale.
  The same single unit everywhere, so the taps stay exact fractions of VDD.
- Output resistance by dc injection (codes 0/8/15/16/23/31): 3.8 to 8.3 kohm at tt, 4.9 to 7.9
  at ss, 2.9 to 6.9 at ff (was 6.7 to 9.3 at tt, 8.2 to 10.1 at ss). With 1.35 pF the time
  constant is at most 11 ns: 4.1 of them (400 mV to half a step) is 45 ns.
- `benches/blocks/vref_tb.sp` now also changes 15 -> 16 (every bit flips). Worst settling to
  half a step with a sampler on each output: 31.5 ns tt, 33.5 ns ss, 25 ns ff (full scale);
  the mid-scale change is within half a step in 1.5 ns, because the tree's newly selected
  internal nodes (about 90 fF, left at nearby taps) share their charge onto the output first.
- Cost moved to the code pins: bit 0 now loads its pin with 0.28 pF (bit 4 with 0.05 pF).
