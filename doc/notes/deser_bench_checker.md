# deser_tb: the word checker counted every word wrong

First run of `benches/blocks/deser_tb.sp`: both DUTs reported base -1 (no
latency found) and 8 errors, although the waveforms showed the right words
(word 1 = 11111110 = PRBS7 bits 0..7, loaded 4.5 ck cycles after the edge
that sampled q0).

Cause: in an ngspice `.control` line, `>` and `<` are shell-style
redirections, and `=` inside a `let` expression is not a comparison.
`let w[0] = s0 > h` wrote to a file named `h` instead of comparing, so every
sampled word read 0.

Fix: the comparison operators `gt`, `lt`, `ge`, `le`, `eq`, `ne` everywhere in
the control code.  A second slip of the same run: two devices named `MPg1`
(the NAND3 and an inverter) stopped ngspice with "device already exists";
device names in a flat leaf are now checked for duplicates (case-insensitive,
as ngspice folds case) before a run.
