# Levels at the sampler input for the logic bench's synthetic lanes.  Each
# edge is a ramp through one RC; the falling edge is the slower one (weaker
# pull-down) and its slew at the trip level is the lane's slowest crossing slew.

[corner.ss]
vdd = 1.71
vref_step_mv = 12.3

[corner.tt]
vdd = 1.80
vref_step_mv = 12.95

[corner.ff]
vdd = 1.89
vref_step_mv = 13.6

[route.long]
swing_mv = { ss = 1667.0, tt = 1744.0, ff = 1824.0 }
slew_mv_per_ps = { ss = 11.4, tt = 15.5, ff = 21.1 }
ramp_ps = 40.0
fall_over_rise = 1.20

[route.short]
swing_mv = { ss = 1690.0, tt = 1760.0, ff = 1835.0 }
slew_mv_per_ps = { ss = 12.6, tt = 17.0, ff = 23.0 }
ramp_ps = 40.0
fall_over_rise = 1.30

[params]
offset0_mv = 3.0
offset1_mv = -2.0
noise_mv = 1.5
jitter_ps = 2.0
xtalk_mv = 20.0
seed = 1
