# dl bench: kicked edges and coarse crossing times

Failure: on the second design the `dl` bench read 17 to 24 negative steps down
to -7.6 ps at tt and ss (schematic), and late in the sweep the delays came out
in whole picoseconds.

Causes:
1. The next code was set 0.15 ns before the measured edge reached out. On the
   old line the edge had left every loaded node by then. On the new line the
   last stage and the output stage take about 70 ps, so the code changed while
   the edge was still in stage 32, and the units switching there kicked it.
2. The delays were differences of absolute crossing times. A measure's result
   keeps about seven digits, so at 1.5 us into the run each time was rounded to
   about 1 ps.

Fix: the code changes 0.1 ns after the measured edge has passed out (the same
in `benches/dl_map.sp`, after outb), and delay, skew and high times are
trig/targ measures, whose differences keep their digits. The sweep takes about
8 % longer.

The sweep also ends at the first step above 40 ps (a lost pulse, a slipped
edge or a misplaced code bit) and then prints no range, so a broken line costs
a few codes instead of the whole run.

## Time step

Failure: with the second design, `tran 20p` (a largest step of 20 ps) put
every delay 23 ps late at tt and scattered the steps by several ps (code 0
to 4 read 3.8, 15.6, 1.8 and -2.9 ps, against 4.4, 3.5, 4.4 and 4.0 ps with a
5 ps step). The restoring inverters switch in about 15 ps, faster than the
old line's nodes, and the truncation-error control let them through in one
step. A 10 ps step still read 8 ps late.

Fix: `dl` and `dl_ends` run with a largest step of 5 ps, which doubles their
cost. The delay map (`benches/dl_map.sp`) takes the lane's 10 ps, so that the
map and the lane carry the same small bias.
