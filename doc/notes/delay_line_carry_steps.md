# delay_line: steps at the carries (negative at ff, above 20 ps at ss)

Target: every step >= 0 at every corner, largest step <= 20 ps at ss. Not met at two carries:
63->64 reads -1.6 ps at ff, 95->96 reads 20.8 ps at ss (benches/dl.sp).

Cause: a unit does not add the same delay everywhere. It also slows the input of the next
stage, which costs more when that next node is light; at a carry the loaded nodes change places
and their neighbours with them. The same carry differs by about 18 ps between corners and
contexts (the code6 carry: -1.6 ps at ff with code7 off, +16.5 ps at tt with code7 on).

Attempts (all steady-state, all 256 codes):
1. Exact binary 128 64 32 16 8 4 2 1, bits interleaved along each half (7 7 6 6 7 7 5 5 ...):
   -2.4 ps at 239->240 and -1.1 ps at 95->96 (tt); moving the small bits elsewhere gave
   -10.2 ps at 143->144.
2. Super-binary 136 68 34 18 8 4 2 1 on the interleaved order: tt and ss monotonic, but -3.8 ps
   at ff (95->96) and 23.8 ps at ss (159->160).
3. Same weights, the nodes of one bit kept together inside each half (code7 on 8 nodes, code6
   on 4, code5 on 2, then code4 and the small bits) and the output inverter loading the last
   node like a stage: the committed line, worst -1.6 ps (ff) and 20.8 ps (ss).
   (138 70 ... with 7 % more current, to lift 63->64 at ff, pushed 191->192 to 24.9 ps at tt:
   dropped.)

Way forward: less interaction between neighbours (stages less limited by their input slope, at
the cost of switch gate load and insertion), or a trim of the code map by the training logic,
which measures the delay map anyway.
