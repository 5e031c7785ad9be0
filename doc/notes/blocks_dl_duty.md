# Delay line: at ss a few ps of input duty error become tens at the output

**Seen.** At ss the end-to-end residual of the blocks bench was 16 ps on both routes while tt
stayed under 3 ps. In the lane runs the delay line's own delay (its input `ck` to `cks` and
`cksb`) differed from the delay map by +2.7 ps (rise) and +1.1 ps (fall) at code 0, +8.7 and
+1.3 ps at code 128, and +30 and -21 ps at code 255.

**Cause.** The map drove the line with an exact 500 ps high time, while in the lane the strobe
receiver delivers `ck` 4.4 ps short of it at ss. Near code 255 at ss each loaded node barely
completes its swing in a half period, so the line carries the input's duty error on with a
large gain. Delay line alone at ss (`benches/dl_map.sp`, codes 254 and 255, input high time
changed, scratch runs):

| input high time - 500 ps | rise delay at 255 | fall delay at 255 |
|---|---|---|
| +4 ps | 3721.3 ps | 3755.3 ps |
| 0 | 3745.5 ps | 3737.5 ps |
| -4.3 ps | 3766.3 ps | 3712.6 ps |
| -10 ps | 3788.5 ps | 3665.8 ps |

A change of 4.3 ps at the input moves the output's high time by about 46 ps, a gain of about
10. The duty error of the sampler clocks (`duty_error_s`) is 78 ps at ss for this reason.

**Fix in the bench.** The end-to-end runs measure the strobe's duty error at the line's input
in the lane (the mean high time of `xrx.ck`, less 500 ps) at code 0 on each route, and the
delay map runs with that high time at its input (`duty` in `dl_map.sp`). The two routes
differ by about 0.1 ps, so one map serves both. With it the residual at ss is 3.1 ps (long)
and 2.9 ps (short). The sensitivity runs keep an exact 500 ps input.

**For the design.** The line's duty gain makes the sampler clocks' duty error depend on the
strobe receiver's duty at ss. The delay line's mend for duty error (at most 5 ps) should be
checked with the receiver in front of it, not only from an ideal source.
