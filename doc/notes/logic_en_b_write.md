# logic bench: the segment-B write was lost at reset release

**Seen.** Every short-route case of the first bench run ended with `en_b`
high, although the bench wrote CTRL with bit 2 low right after releasing
`rst_n`.

**Cause.** The register port runs on the synchronised reset, which releases
two `clk250` edges after `rst_n` rises. The write landed on the first edge,
while the registers were still held.

**Fix.** The bench writes four cycles after the release, well inside the
128 ns bias wait. `doc/logic.md` states that a write in the first two cycles
after reset release is lost.
