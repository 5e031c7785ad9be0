# Strobe crosstalk: the pads' crossing predicted a fifth of ck's wander

**Seen.** The strobe pair's four neighbours move the strobe's edges and both
samplers' clocks with them. With the neighbours lined up on the victim's
launch, the lane measures 40.8 ps peak to peak of wander at `cks` at tt on
the long route (CI run of 482b7cc). An earlier attempt at the budget's term
(lost, never committed) took 8.8 ps a side at tt and predicted 3.9 ps peak
to peak at `cks` for that run, ten times low.

Every attempt below was measured on short runs of `benches/strobe_edges.sp`
at tt on the long route, outside the bench: the whole TX, both strobe routes
with their four neighbours, both RX pads and the strobe receiver, `ck`
loaded by 20 fF. The neighbours carried the lane's PRBS7 seeds, lined up on
the strobe's TX pads as the lane places them (source edges 444.3 ps after
each grid point), over 56 rising edges from 3 ns after the first capture.
A run with the neighbours held still gives the floor of the measurement,
0.5 ps peak to peak (0.3 ps rms) at the pads and at `ck`.

| figure (ps, peak to peak / rms) | measured | attempt 1 | attempt 2 |
|---|---|---|---|
| pads' differential crossing | 9.0 / 1.8 | 7.6 / 1.5 | |
| `ck` | 33.5 / 7.0 | | 34.2 / 7.0 |

1. **The pads' crossing.** Each neighbour edge's change on DQS_t less
   DQS_c, read where the quiet edge crosses, over that edge's slope (the
   method of the lost attempt, rebuilt from the blocks bench's responses).
   One neighbour edge moves the crossing by 1.0 to 1.2 ps, the worst bits
   of all four give 9.2 ps peak to peak (4.6 ps a side), and the PRBS run is
   predicted within 20 % at the pads. At `ck` the same run wanders 33.5 ps,
   so the route's crosstalk at the pads is not what is missed.
2. **ck's own shifts.** The blocks bench runs each neighbour edge alone,
   lined up with DQS_t's rising edges and then with its falling ones, and
   records the shift of `ck`'s rising edges against a quiet run, from 2 UI
   before to 10 UI after the neighbour's edge. One neighbour edge moves `ck`
   by 5.4 ps (DQS_t's neighbours) or 4.3 to 4.8 ps (DQS_c's), all of it at
   the strobe edge that it lines up with. The worst bits of all four give
   40.3 ps peak to peak, 20.2 ps a side, and the PRBS run is predicted
   within 3 % at `ck`.
3. **The delay line.** The same PRBS run with the extracted delay line at
   the trained code (145) after `ck`, 60 fF on each output, wanders 32.3 ps
   (6.7 ps rms) at `ck` and 39.0 ps (7.7 ps rms) at `cks` from 20 ns on. A
   least-squares fit over 51 edges gives each `cks` shift as 1.10 times the
   shift of its own `ck` edge less 0.13 times the one before, with 1.4 ps
   rms left over. The model does not carry this yet (see the end).

**Cause.** A neighbour's far-end pulse travels with the strobe's own edge.
For a neighbour edge in the strobe's direction it reaches 110 mV on the
victim leg 35 to 50 ps after the pads cross, and lasts about 150 ps, while
only 37 mV of it has arrived at the crossing itself. The strobe receiver
takes 220 ps from the pads' crossing to `ck`, and its first stage (an
inverter on each leg, weakly cross-coupled) is still switching while the
pulse sits on its input. The pulse changes that stage's current, so `ck`
moves five times as far as the pads' crossing does. A term taken at the
pads, at their own slope, is therefore five times low, and the lost
attempt's 3.9 ps was lower still (its neighbours' phase against the strobe
is not known).

**Fix.** The budget and the prediction take `ck`'s own shifts (attempt 2).
The blocks bench measures them on each route at its corner (two runs a
route, about 80 CPU s), the model takes half the peak-distortion spread
from each side of the eye, and the lane prints the predicted wander at
`cks` for its own neighbours' bits beside the measured one. The pads'
figure is still printed (`strobe_pad_jitter_pp_ps`) to show the difference.

**Result.** With the term in, `signoff sim signoff/wendqs.toml blocks` on
commit 5bd5282 takes 20.2 ps a side at tt and 26.6 ps at ss on the long
route (10.6 and 12.9 ps on the short), and the margins fall from 0.372 to
0.332 UI (long) and 0.384 to 0.363 UI (short) at tt, from 0.344 to 0.291
and 0.353 to 0.327 UI at ss. The strobe runs add 166 CPU s at tt and 151 at
ss to the blocks bench (both routes), and 106 CPU s to the lane (its route).

**What is still missed.** The prediction stops at `ck` and takes the delay
line as passing each shift on unchanged. In the lane run at tt on the same
commit, the model predicts 35.3 ps peak to peak (6.9 ps rms) against 35.1
(6.8) measured at `ck` and 40.8 (7.8) at `cks`, so the wander at `cks` is
missed by 5.5 ps (13 %) peak to peak and 0.9 ps (12 %) rms. Attempt 3's fit
of the line, applied by hand to the same prediction, gives 37.5 ps (7.6 ps
rms), 8 % and 3 % short. The budget's spread at tt (40.3 ps peak to peak) is
already passed by the lane's 40.8 ps at `cks`. Measuring the line's gain in
the bench needs a run of the extracted line at the trained code, which would
triple the cost of the strobe runs if it went into them; a short run of the
line alone at that code, beside the sensitivity runs, is the next step.

The term is also taken at one phase only, the neighbours lined up on the
strobe's TX pads as the lane places them. The same strobe runs at tt on the
long route with every neighbour edge moved give this worst spread at `ck`:

| neighbours against the strobe's TX pad (ps) | -100 | -50 | -25 | -15 | -10 | -5 | 0 | +10 | +25 | +50 | +100 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| worst spread at `ck`, peak to peak (ps) | 18.1 | 34.9 | 42.2 | 42.6 | 43.0 | 41.7 | 40.3 | 36.5 | 27.4 | 9.3 | 2.9 |

The worst phase lies 10 to 20 ps early, 7 % above the lined-up figure. With
the delay line's 10 %, the term at tt would be about 23.5 ps a side instead
of 20.2 ps, a margin of about 0.325 UI instead of 0.332 UI on the long
route. Neither is in the bench yet.
