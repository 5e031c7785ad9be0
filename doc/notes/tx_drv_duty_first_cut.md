# tx_drv: first cut's 20 to 45 ps duty error

**Failure.** In the first cut (pull-up 66 um, NAND pull-up 8 to 10 um), the
pull-up measured 102 ohm against a 71 ohm pull-down at tt, and the 1010 far-end
duty error was +21 ps. Widening the output PMOS to 96 um brought the pull-up to
70 ohm, but the duty error grew to +45 ps: the pad fell 44 ps later than it rose.

**Cause.** The pad can only fall once pg has risen and turned the pull-up off.
With a 10 um NAND pull-up against about 160 fF of output gate, pg rose 115 ps after
its input, 50 ps later than any other predriver edge. Until then the output
devices fought each other.

**Fix.**
- NAND pull-up 24 um (pg rises in about 60 ps) and NOR pull-down 6 um, so each
  output device turns off before the other turns on (break before make).
- Balance the two turn-on edges: NAND series pair 8.6 um (pg fall) against NOR
  series pair 14 um (ng rise).
- Input inverters 3/1.5 and 10/5 um for the larger predriver load.

Far-end duty error on 1010 (tx_drv_tb.sp): -0.9 ps at tt, -6.0 ps at ss,
+6.4 ps at ff. The spread across corners comes from the P/N ratio moving with
corner (pull-up/pull-down 77/95 ohm at ss, 64/57 ohm at ff), which one sizing
can't follow.
