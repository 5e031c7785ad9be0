# lane bench: the decision-instant sweep stopped at ss on one slow decision

**Seen.** CI's `signoff run` of the lane at ss stopped in the decision-instant
sweep (`benches/lane_tdec.sp`): "tdec sweep: sampler 1 undecided (1.21 V) at
cycle 17".  tt and ff were not affected.

**Cause.** The sweep moves the data crossing through each sampler's clock edge
in 5 ps steps, so one or two cycles put the crossing inside the sampler's
aperture, where the input at the decision is a few mV and the StrongARM
resolves slowly (ck-to-q 378 ps at 1 mV at ss, longer below).  The script read
the held decision 0.45 ns after the clock edge, before that latch had
resolved, and treated the mid-rail level as a failure of the run.

**Fix.** The decision is read 0.9 ns after the clock edge, just before the
next one; a cycle still unresolved there lies in the aperture and carries no
information about which side the crossing fell, so it is left out of the
boundary fit.  More than three such cycles in one sweep still fail the run.
With the fix, `signoff sim signoff/wendqs.toml lane --corner ss` measured
decision instants of 41.1 ps (S0) and 39.1 ps (S1) after the clock's 50 %
crossing, and the lane at ss compared 143 PRBS7 bits with 0 errors.
