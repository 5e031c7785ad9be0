# vref: the 5-level TG tree was 30 kohm at mid-rail

**Seen.** The first vref had one 5-level binary transmission-gate tree per output (leaf TGs
n 1 / p 2 um, tapering to n 4 / p 8 um at the output). Output resistance measured by a dc
current injection: 13 kohm at code 0 and 39 kohm near mid-scale at tt; with 1.17 pF the
0 -> 31 step needed 74 ns to settle to half a step (`benches/blocks/vref_tb.sp`), target 64 ns.

**Cause.** Near VDD/2 both devices of a TG have source and drain 0.9 V off their bulk: with
the kit's body effect each is left with 0.1 to 0.2 V of overdrive, and a minimum-length
n 1 / p 2 um TG is about 11 kohm there. Five of them are in series.

**Fix.** A 5-to-32 decoder (2-bit and 3-bit NOR predecoders, a NAND2 and inverter a tap)
and one TG a tap, n 4 / p 8 um (at most 2.8 kohm at mid-rail, tt). Output resistance
6.7 to 9.3 kohm at tt, 8.2 to 10.1 kohm at ss, most of it the ladder's own.

Later: the decoder cost 680 MOS instances, too many for the lane's simulation
budget; the tree came back with wide gates and a stiffer ladder (vref_lean.md).
