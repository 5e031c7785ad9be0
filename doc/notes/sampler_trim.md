# Sampler trim on transistors: the decision instant moves with the reference

The sampler bench runs step 4 of the training (the reference trim at a data
crossing) on the schematic of both samplers, the vref block with both tap
trees and their MIM decoupling, and the DQ pad, one fixed-seed mismatch
sample a run. At tt the trim leaves each sampler's threshold 49 to 89 mV
below the crossing level, against the 15 mV of the stretch row
`sampler_offset`. The cause is the sampler's decision instant, which moves by
up to 30 ps as the trim walks the reference over the ladder. The fix
belongs to the sampler or to the way the trim is taken.

## The bench

| file | what |
|---|---|
| `benches/sampler.sp` | the circuit: 1010 at 2 Gb/s from a 75 ohm source with 20 ps edges and 0.4 pF, into the pad (about 17 mV/ps through VDD/2, against 15.5 mV/ps for the lane's slowest crossing at tt); S0 and S1 on `dq_in`; the vref block; strobes from 50 ohm with 60 ps ramps; kit inverters on q and qb |
| `wendqs/sampler.py` | the script: one interactive ngspice for the whole sample, so the mismatch draw never changes |
| `benches/sampler_tdec.sp` | a design deck: one sampler's decision instant at three reference levels |

The script follows the training, each sampler on its own strobe:

1. Crossing (step 2). With 1010 and both taps at code 16, each strobe is
   moved in 0.5 ps steps until its sampler's decision flips, then parked 3 ps
   later, about half of a tt delay step.
2. Scan (step 4). For 1010, then 0101, each sampler's tap is bisected over
   codes 0 to 31. Its crossing code is the last code at which it decides 1,
   and both ends of the ladder are checked. Noiseless decisions make the
   fraction of ones 0 or 1, so the bisection finds the code a full scan
   would.
3. Retry. Where a pattern never flips inside the ladder, that sampler is
   parked at the crossing of the other edge (0101 in step 1) and scanned
   again. If it fails there too, the run ends in NO_TRIM and prints no
   figure.
4. Trimmed code, as `rtl/train2d.sv` forms it: each pattern's half-ones code
   is its crossing code plus one half, and their mean is rounded half up.
5. Own offset. With the strobes back at the deck's delays and the input held
   still, the input at which each sampler flips at its trimmed tap is
   bisected to 0.5 mV, less the tap's mean. This includes the sampler's own
   kickback on its tap.
6. Trimmed offset: the tap's DC voltage plus the own offset, less the
   crossing level. The crossing level is the mean of the two patterns' inputs
   in the quiet part of the cycle, away from every strobe edge (901.1 mV).

Each point starts from the operating point of its codes and runs two strobe
cycles. How the start-up kickback is kept out of the decisions is in
`sampler_trim_startup.md`. The deck runs KLU at reltol 1e-4 without device
bypass. The results below were taken at the lane's reltol 2e-3 with bypass
on. At a single code (S0 at code 16, no mismatch) reltol 1e-4 moved the two
patterns' flips by less than 1 mV, but the scan's run-away turns such an
error into a picosecond of strobe and up to four codes, which left sample 12
without a trim (`sampler_trim_seed12.md`).

You run one sample by hand with

    .venv/bin/python -m wendqs.sampler --seed 3

where `--seed 0` runs without mismatch and `--park PS` sets the distance past
the flip. Under signoff the bench is the command bench `sampler`, which reads
`$SIGNOFF_HEADER` (the mismatch models at tt) and `$SIGNOFF_SEED`.

| figure | meaning |
|---|---|
| `offset_trimmed_mv` | the larger magnitude of the two samplers' trimmed offsets (row `sampler_offset`) |
| `sN_offset_trimmed_mv` | threshold at the trimmed code less the crossing level |
| `sN_offset_untrimmed_mv` | the sampler's own offset at its trimmed tap |
| `sN_code_1010`, `sN_code_0101`, `sN_code_trimmed` | the crossing codes and the trimmed code |
| `sN_tap_1010_mv`, `sN_tap_0101_mv`, `sN_tap_trimmed_mv` | DC tap voltages at those codes |
| `sN_crossing_retried` | 1 where the trim used the other edge's crossing |
| `sN_vref_ripple_mv` | kickback ripple on the tap over the last strobe cycle |
| `reference_residual_max_mv` | largest difference between a tap at a decision and its settled value |
| `cpu_s`, `points`, `simulated_ns` | the run's CPU (ngspice and the script), points and simulated time |

## Results

`signoff sim CONFIG sampler --samples 20 -j 2`, where CONFIG is a copy of
`signoff/wendqs.toml` with the `sampler` bench added (seeds 1 to 20,
schematic, tt):

| sample | S0 codes (1010, 0101, trimmed) | S1 codes | S0 own offset (mV) | S1 own offset (mV) | S0 trimmed (mV) | S1 trimmed (mV) | `offset_trimmed_mv` | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 1 | 1, 15, 9 | 16, 2, 10 | +14.8 | +4.6 | -70.6 | -68.0 | 70.6 | 36 |
| 2 | 2, 15, 9 | 15, 4, 10 | +6.0 | +11.2 | -79.3 | -61.3 | 79.3 | 32 |
| 3 | 2, 15, 9 | 15, 3, 10 | +3.8 | +8.1 | -81.4 | -64.1 | 81.4 | 34 |
| 4 | 2, 15, 9 | 15, 4, 10 | +10.5 | +3.7 | -74.6 | -68.5 | 74.6 | 33 |
| 5 | 1, 15, 9 | 16, 1, 9 | +12.6 | +2.3 | -73.0 | -83.3 | 83.3 | 30 |
| 6 | 2, 16, 10 | 15, 2, 9 | +0.1 | +10.7 | -72.5 | -74.8 | 74.8 | 33 |
| 7 | 3, 15, 10 | 16, 2, 10 | +10.7 | -1.4 | -61.4 | -73.8 | 73.8 | 29 |
| 8 | 2, 16, 10 | 14, 5, 10 | +3.2 | +12.1 | -69.0 | -60.3 | 69.0 | 30 |
| 9 | 2, 15, 9 | 15, 4, 10 | +5.6 | +5.3 | -79.7 | -67.2 | 79.7 | 40 |
| 10 | 2, 15, 9 | 15, 4, 10 | +8.0 | +11.1 | -77.2 | -61.0 | 77.2 | 39 |
| 11 | 3, 15, 10 | 15, 3, 10 | +6.8 | +11.0 | -65.3 | -61.4 | 65.3 | 38 |
| 12 | 2, 15, 9 | 16, 0, 9 | +3.5 | +0.3 | -81.8 | -85.1 | 85.1 | 42 |
| 13 | 2, 16, 10 | 17, 0, 9 | +2.8 | -0.1 | -69.6 | -85.3 | 85.3 | 35 |
| 14 | 5, 15, 11 | 15, 4, 10 | +10.4 | +6.3 | -49.0 | -66.2 | 66.2 | 35 |
| 15 | 1, 15, 9 | 15, 0, 8 | +12.5 | +9.2 | -72.9 | -89.4 | 89.4 | 37 |
| 16 | 3, 15, 10 | 16, 3, 10 | +13.2 | +1.0 | -58.9 | -71.3 | 71.3 | 35 |
| 17 | 3, 15, 10 | 16, 0, 9 | +8.4 | +0.6 | -63.6 | -84.6 | 84.6 | 35 |
| 18 | 3, 16, 10 | 15, 3, 10 | +1.5 | +3.3 | -70.9 | -69.3 | 70.9 | 32 |
| 19 | 1, 15, 9 | 14, 2, 9 | +9.8 | +19.1 | -75.5 | -66.4 | 75.5 | 31 |
| 20 | 2, 15, 9 | 15, 4, 10 | +10.2 | +9.5 | -75.4 | -63.1 | 75.4 | 32 |

- `offset_trimmed_mv`: worst 89.4 mV (sample 15), 65.3 to 89.4 mV, mean 76.6
  mV. Every trimmed offset is negative (-49 to -89 mV).
- Own offsets: mean +7.1 mV, sigma 4.8 mV over the 40 samplers (S0 4.3, S1
  5.3), against 4.5 mV from Pelgrom. The +7 mV is systematic: without
  mismatch the own offsets are +6.5 mV (S0) and +7.5 mV (S1) at these taps.
- S1 needed the retry in all 20 samples, S0 in none. Four of S1's retried
  0101 crossings sat at code 0, the ladder's end.
- The kickback ripple on each tap is 12.1 to 12.4 mV p-p, and a decision's
  tap was never more than 2.7 mV from its settled value.

Without mismatch (`python -m wendqs.sampler --seed 0 --park PS`) the trim is
just as far off, so the error is systematic:

| park past the flip (ps) | S0 codes (1010, 0101, trimmed) | S1 codes | S0 trimmed (mV) | S1 trimmed (mV) |
|---|---|---|---|---|
| 1 | 9, 14, 12 | 14, 11, 13 | -38.1 | -24.6 |
| 3 | 2, 15, 9 | 15, 4, 10 | -78.8 | -65.0 |
| 6 | NO_TRIM for S0 at both crossings | | | |

## Why the trim misses

The mean of the two crossing codes cancels the slew term only if the sampler
samples both patterns at the same instant. It does not, because its decision
instant depends on the reference level. `benches/sampler_tdec.sp` (schematic,
tt, one sampler a level, each tap 5 kohm and 1.2 pF) gives the time from the
strobe's 50 % crossing to the data's crossing of the reference at which the
decision flips:

| reference (mV) | rising data (ps) | falling data (ps) |
|---|---|---|
| 750 | 49.1 | 34.6 |
| 900 | 23.4 | 26.3 |
| 1050 | 17.4 | 20.0 |

A one-off run of the same search inside the trim bench (both samplers, the
real taps at codes 4, 16 and 28) gave the same figures within about 2 ps. The
lvt
input pair has little overdrive at a low common mode, so the StrongARM
integrates longer and later. At 17 mV/ps each picosecond is 17 mV. When the
scan lowers the tap for the falling pattern, the sampler also samples later,
where the falling input is lower still: 40 to 55 ps/V times 17 mV/ps is 0.7
to 0.9 mV of input for each mV of tap, so the crossing code runs away toward the
bottom of the ladder (codes 1 to 5 where about 12 was expected at 3 ps). The
rising pattern is held near mid-ladder by the opposite effect. The mean lands
4 to 7 codes below the crossing level, and a longer park makes it worse until
a pattern leaves the ladder.

## What a fix must do

The trim's error is about half the slew times the change of the decision
instant between the two patterns' flips, so at 17 mV/ps a 15 mV budget allows
under 2 ps of change over the 100 to 200 mV that the patterns span, and less
where the run-away above widens that span. The sampler's decision instant
must move by about 10 ps per volt of reference at most, or the trim must be
taken where the two patterns flip at the same reference. Neither has been
tried.

## Cost

34 CPU s a sample on average (29 to 42 s, 40 to 46 points, 114 ns
simulated), against the 20 s target: 11.4 CPU minutes for the 20 samples.
The retry at the other crossing, which every sample needs for S1, takes
about 40 % of the points. A point costs about 0.8 s, 0.6 s of it the 2.7 ns
transient of about 330 MOS instances.
