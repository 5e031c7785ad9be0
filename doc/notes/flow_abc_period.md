# flow: synthesis mapped without a delay target

**Seen.** In the first run, `1_2_yosys.log` had no "Setting clock period"
line, so ABC mapped the logic with no delay target.

**Cause.** The flow finds the period for ABC by matching `-period VALUE` in the
SDC text. `flow/constraint.sdc` gives the period as `$period`, which the match
takes literally and the shell turns into an empty string.

**Fix.** `flow/config.mk` sets `ABC_CLOCK_PERIOD_IN_PS = 2000`. ABC maps
against the typical Liberty, and the slow corner at 1.60 V is about twice as
slow, so the target is half the 4 ns period. The second run's log shows
"Setting clock period to 2000". It did not change the depth of the long paths
(see `flow_setup_slow_corner.md`).
