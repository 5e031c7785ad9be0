# delay_line: duty error grew at the edges of each loaded region

Failure: 24 loaded nodes with node-side NMOS units, each bit on even/odd node pairs. The pairs
cancel each node's rise/fall difference, but the first loaded node after an unloaded one (and
the first unloaded one after a loaded one) does not: the stage driving it sees a sharp input
where its neighbours see a slow one, and the penalty of a slow input differs for the rising
(PMOS switch) and falling (NMOS switch) output. Every loaded region started on an even node,
so at codes with many separate regions the offsets added: out high time +18 ps at tt and
+80 ps at ss for codes 127/128 (steady state), -50 ps at ss code 255.

Tried: all of one bit on even nodes inside a half (code 128 then pushed every loaded node the
same way and the pulse died at x12 before the cancelling half).

Fix: the second half of the line is the first half again, one stage later (x2-x17 and x19-x34,
x18 unloaded), with each bit split equally between the halves and its nodes alternating parity
inside a half. Any rise/fall asymmetry of the first half, boundaries included, comes back with
the opposite sign in the second. Remaining duty error at out is from the input and output
stages and from the memory of the previous edge (see delay_line_memory.md).

Still open (aim 5 ps, not met): out high time minus in high time, benches/dl.sp at codes 0 64
127 128 192 255: -4 to -33 ps at tt, -6 to -11 ps at ss, -12 to -24 ps at ff; about 2 ps more
with the real sampler and deser loads (benches/blocks/delay_line_tb.sp). The part that does not
depend on the code (-11 to -24 ps at code 0) is the output inverters' thresholds against the
last node's ramp and moves with the corner; a stronger out-path inverter that centres tt moves
ss by +28 ps and ff by +15 ps and splits out from outb by 16-21 ps, so it was left. The part that
grows with the code is the memory of the previous edge (delay_line_memory.md).
