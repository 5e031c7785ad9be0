# flow: OpenSTA refuses -early and -late in one derate command

**Seen.** The first flow run stopped at `1_synth` when OpenROAD read the SDC:
`[ERROR STA-0110] only one of -early and -late can be specified`, on the line
`set_timing_derate -early 0.95 -late 1.05`.

**Cause.** OpenSTA's `set_timing_derate` takes one side in each command.

**Fix.** `flow/constraint.sdc` sets the two sides in two commands
(`set_timing_derate -early 0.95`, then `-late 1.05`). Both apply to cell and
net delays, data and clock, in every stage that reads the SDC.
