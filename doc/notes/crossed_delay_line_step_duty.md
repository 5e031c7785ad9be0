# delay_line: negative step and duty error at the crossed corners (listed)

Failure (`make crossed`, `benches/dl.sp`, schematic): at ff_hot_low the step from code 127
to 128 is -0.8 ps, against every step >= 0. The duty error of out is 8.1 ps at ff_hot_low
and 5.7 ps at ss_rclow, against 5 ps. The largest steps (13.1 and 17.7 ps) meet their
targets. ss_cold and ff_rchigh lose pulses and give no step or duty figure
(crossed_delay_line_bias.md).

Cause: both are the locked corners' open rows seen again. A carry moves loaded nodes and
their neighbours, and a unit's delay depends on the next stage's input slope, so a carry
can come out a little short (delay_line_carry_steps.md). At ff the short carry is 63 to 64
(-1.6 ps); at ff_hot_low, with about 70 % more starve current and low MIM, it is 127 to 128.
The duty error is the output inverters' thresholds against the last node's ramp plus the
memory of the previous edge (delay_line_duty_boundaries.md). It is smaller here than at
the locked corners (33.2, 10.9 and 23.9 ps at tt, ss and ff) because the high current
shortens the ramps.

Why listed and not fixed here: both rows are already pending (goals `spec.dl_min_step`,
`spec.dl_duty`) and are mended with the drawn line. The mended line must be checked at
the crossed corners as well, because the carry that comes out short moves with the
corner.
