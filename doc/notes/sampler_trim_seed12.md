# Sampler trim: sample 12 without a trim at reltol 2e-3

The sampler bench trims both samplers' taps at a data crossing on the
schematic, one fixed-seed mismatch sample a run (`sampler_trim.md`). In the
fresh-clone CI run of commit cc7dfe5 it trimmed 19 of the 20 samples at tt.
Sample 12 ended in "s1: no crossing at which both patterns flip (NO_TRIM)".
In the CI run of 482b7cc the same sample had trimmed. Between the two runs,
commit 11c2a23 turned device bypass off in `benches/sampler.sp`
(`sampler_corners_false_op.md`).

## What was seen

At both crossings, S1 decided 0 for the 0101 pattern down to code 0
(699 mV), so its 0101 crossing code lay below the ladder. In the earlier
runs with bypass on, S1's 0101 code for this sample was already 0, the
ladder's last code, and so were samples 13, 15 and 17 (`sampler_trim.md`).

Every run below is on the schematic samplers at tt, seed 12 (the header
that signoff writes for sample 12), one ngspice thread, on commit ec57e6b,
whose sampler bench is that of cc7dfe5. Options other than the bench's were
set in a scratch copy of the deck. You run one sample with

    .venv/bin/python -m wendqs.sampler --seed 12 --noise none

| deck options | S0 codes (1010, 0101, trimmed) | S1 codes | `offset_trimmed_mv` | CPU (s) |
|---|---|---|---|---|
| reltol 2e-3, bypass off (cc7dfe5) | 2, 15 | 16, none | NO_TRIM | 35 |
| reltol 2e-3, bypass on | 2, 15, 9 | 16, 0, 9 | 85.7 | 36 |
| reltol 1e-4, bypass off | 4, 15, 10 | 15, 4, 10 | 72.2 | 61 |
| reltol 1e-5, bypass off | 4, 15, 10 | 15, 4, 10 | 72.2 | 104 |

The first run repeats the CI log of cc7dfe5 decision for decision. The
first two runs differ in one decision only, the last point of the scan
(S1, 0101, code 0). S1 needed the other edge's crossing in every run.

A probe put the strobes where the trim parks them at the 0101 crossing and
bisected the input offset at which S1's 0101 decision flips:

| deck options | code 0 (mV) | code 1 (mV) | code 2 (mV) |
|---|---|---|---|
| reltol 2e-3, bypass off | +0.12 | +5.04 | +10.20 |
| reltol 2e-3, bypass on | -0.12 | +4.80 | +9.96 |
| reltol 1e-4, bypass off, same strobes | -20.74 | -16.05 | |

The figure is added to the input that the trim itself applies (the tap's
displacement), so a positive figure means that the trim reads 0 there.

## Cause

Bypass is not the cause. Sample 12's S1 sat 0.12 mV from its flip at the
ladder's last code, and bypass moved the flip by 0.24 mV, so it only chose
the side. One code more (13 mV of tap) raised the input that S1 needs by
only 5 mV, because the sampler's decision instant follows the tap on a
falling edge
(`sampler_trim.md`). Small errors in the decision are therefore magnified
into codes.

The error that matters is the transient's accuracy at reltol 2e-3. At the
same strobes, reltol 1e-4 moves S1's flip by 21 mV, about 1.2 ps of the
17 mV/ps edge. The strobe search moves by as much (S1's 1010 flip from
+1.75 to +2.75 ps, S0's 0101 flip from +1.125 to +2.125 ps). Over the whole
trim it moved S1's 0101 code from 0 to 4 and the trimmed offset from
85.7 to 72.2 mV. At reltol 1e-5 every decision is the same as at 1e-4, so
1e-4 is settled for this bench.

## Fix

`benches/sampler.sp` runs at reltol 1e-4, with bypass still off (commit
d59ff78). No check and no part of the circuit was changed. Sample 12 now
trims with four codes of room for S1's 0101 crossing.

`signoff sim signoff/wendqs.toml sampler_sf_cold` on the new deck trimmed
its sample (row `sampler_sf_cold_trims` met), codes 10 / 10 and 68.0 mV in
148 CPU s, where the CI run of cc7dfe5 gave 12 / 9 and 82.3 mV in 169 CPU s.

The fix does not close the stretch row `sampler_offset`, which stays far
above 15 mV. A sample costs about 1.7 times as much CPU (about 500 CPU s
more for the 20 samples). The 20 samples and `make sampler-corners`,
which uses the same deck, have not been run again, so every trimmed figure
in the datasheet is still from reltol 2e-3. Expect them to move by a code
or more.
