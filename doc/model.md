# The model and its bit-level lane

The model turns short block runs at one corner into the lane's timing and
voltage budget, and into tables that a behavioural SystemVerilog lane reads,
so that the training logic can run in Icarus without a Python call per bit.
Three parts pass figures between them in the formats given at the end of this
page: the block figures (written by the `blocks` bench), the model
(`wendqs/model.py`) and the bit-level lane (`tb/lane_model.sv`).

Every result of the model is an estimate from block runs at one corner. It is
never a simulation of the whole lane, and every figure it prints says so and
states the jitter and noise it assumes.

## Using the model

You read a corner's block figures once and ask the model about each route.

```python
from wendqs import model

figures = model.load_figures("build/runs/blocks.ss/blocks.json")
long = figures.route("long")
if model.eye_closed(long):
    ...                       # print a negative margin, skip the delay map
b = model.budget(figures, "long", dl_code, vref_code0, vref_code1)
print(b.margin_ui, b.limit, b.assumes)
model.write_tables(figures, "long", "build/runs/blocks.ss/tables/long")
```

| function | returns |
|---|---|
| `load_figures(path)` | `Figures`, checked (see "Checks on the block figures") |
| `parse_figures(data, source)` | the same from a decoded JSON tree |
| `parse_route(data, ui_s, name, timing=False)` | one route's `Route` without its decision map, for the check made before the map is run |
| `pulse_responses(route)` | `Pulses`: p1, p0 and the aggressors' pulses on a 0.5 ps grid |
| `pda_eye(route)` | `Eye`: `upper`, `lower` against `tau`, `height_v`, `xtalk_upper_v`, `xtalk_lower_v`, `at(tau)`, `opening(threshold)` |
| `Eye.opening(threshold)` | `Opening`: `is_open`, `left_s`, `right_s`, `width_s`, `width_ui`, `centre_s`, and the rail that bounds each edge |
| `eye_closed(route)` | True when the eye has no opening at mid-level |
| `budget(figures, route_name, dl_code, vref_code0, vref_code1, offsets_v=None)` | `Budget` at trained codes |
| `centred_budget(route, aperture_s, step_s, duty_error_s=None, threshold_v=None, *, noise_v)` | `Budget` with both instants at the eye's centre, which needs no decision map |
| `margin_scan(figures, route_name, vref_code0, vref_code1)` | setup and hold margin of each sampler at every delay code |
| `write_tables(figures, route_name, folder, offsets_v=None, noise_v=None, rj_rms_s=2e-12, seed=1)` | the folder of tables for the bit-level lane |
| `read_tables(folder)` | those tables back as arrays |
| `crossing_delay(route)`, `context_levels(route)` | `t_x` and the 16 x 500 levels of `lvl_mv.txt`, in V |
| `agreement_eye(route, bits, t_launch0, agg_t_phase, t0, t_stop, threshold, xtalk_lead=d_tx)` | `measure.eye`'s dict for the model's copy of a lane run |
| `first_launch(route, bits, rise_times, fall_times, threshold)` | launch time of `bits[0]` on the TX grid, from the lane's own crossings |
| `agreement_errors(model_eye, lane_width_ui, lane_height_v)` | `model_width_err_pct`, `model_height_err_pct` |
| `plot_margin_scan(figures, route_name, out, run_name, vref_code0, vref_code1, trained_code=None, kind="code")` | a PNG of the margin against the code, or of the rails against tau (`kind="rails"`) |
| `strobe_jitter(route.strobe, ui_s)` | `StrobeJitter`: `pp_s` and `side_s` from ck's shifts, `pad_pp_s` from the pads' crossing alone |
| `strobe_pad_shifts(route.strobe, ui_s)` | the shift of the pads' differential crossing for each neighbour edge and bit |
| `predict_strobe_wander(route.strobe, ui_s, neighbours, t_first, t_last)` | `pp_s`, `rms_s`, `n_edges` and `shifts` of ck's rising edges in the window, for the neighbours' own edges (`{aggressor: [(TX pad crossing, edge)]}`) |

A `Budget` holds every term (`q`, `rj_rms_s`, `dcd_s`, `aperture_s`,
`step_s`, `noise_rms_v`, `ladder_step_v`, one `SamplerBudget` for each of S0
and S1) and gives `margin_s`, `margin_ui`, `limit` (for example `S1 hold`),
`voltage_margin_v` and `assumes`. `Budget.figures()` returns them all as
names and numbers in ps, mV and UI, ready to print as `name = number`.

## Pulse responses

The push-pull driver does not pull up as it pulls down, so the model keeps
rise and fall apart and builds every signal from transitions. A rising
transition launched at time n UI adds `s_rise(t - n UI)` to the low level and
a falling one adds `s_fall(t - n UI)`, where

    s_rise(t) = edge_rise(t) - v_low        s_fall(t) = edge_fall(t) - v_high

Before its record a transition adds nothing, and after it exactly
`v_high - v_low` (or its negative), so a long stream never drifts. The
lone-bit pulses are

    p1(t) = s_rise(t) + s_fall(t - UI)      (a lone 1 on the low level)
    p0(t) = s_fall(t) + s_rise(t - UI)      (a lone 0 on the high level)

Each aggressor gets the same two pulses from its own rise and fall records,
once with the victim holding 1 and once with it holding 0.

## Peak-distortion eye

The eye is drawn against the sampling instant tau, counted from the launch of
the bit sampled. The upper rail is the worst 1 and the lower rail the worst 0:

    upper(tau) = v_low  + p1(tau) + sum over k != 0 of min(0, p1(tau + k UI)) + X_up
    lower(tau) = v_high + p0(tau) + sum over k != 0 of max(0, p0(tau + k UI)) + X_lo

X_up is the crosstalk at the aggressor phase that closes the upper rail most.
For a phase x in one UI, each aggressor contributes the sum over every cursor
k of min(0, x_a(x + k UI)), taken from whichever of its two pulses gives the
lower sum, with the victim at 1. Both aggressors share the phase, as every
neighbour in the lane is clocked on the same grid, and X_up is the lowest
total over x. X_lo mirrors it with max, the victim at 0. Because the phase is
searched over a whole UI, X_up and X_lo do not depend on tau.

At a threshold, the opening is the span of tau around its most open point
where upper > threshold > lower. Its left and right edges are found by linear
interpolation on the 0.5 ps grid, and the opening also tells you which rail
bounds each edge. The eye height is the largest upper - lower over tau. The
`blocks` bench asks `eye_closed()` first, at mid-level (v_low + v_high)/2.
When that is true it prints the margin of `centred_budget()`, whose width is
zero, so the margin is negative, and the delay map is never run.

## Timing budget

Each sampler's decision instant at the trained delay code (`s0_s[code]` or
`s1_s[code]`) is moved by whole UIs into the eye of the bit it samples, within
half a UI of the opening's centre at that sampler's threshold. The threshold
is the vref tap of its code plus the sampler's offset (`sampler_offset_v`, or
one offset for each sampler when you pass `offsets_v`). Then

    setup = instant - left edge          hold = right edge - instant
    setup margin = setup - D             hold margin = hold - D
    D = Q sigma_RJ + DCD/2 + aperture/2 + step + J_strobe

and the margin is the least of the four margins of S0 and S1, in UI. With the
instant at the opening's centre, setup = hold = width/2 and this is

    margin = (width - 2 Q sigma_RJ - DCD - aperture)/2 - step - J_strobe

| term | value | from |
|---|---|---|
| Q | 7.03 | an estimated bit error rate of 1e-12, Gaussian tail |
| sigma_RJ | 2 ps rms on each edge (2 Q sigma_RJ = 28.1 ps) | specification |
| DCD | the larger of 15 ps and `duty_error_s` | specification, measured duty error |
| aperture | `aperture_s` | sampler bench at the corner |
| step | `step_max_s`, one whole step, because the logic centres in codes | delay map at the corner |
| J_strobe | half the peak-distortion spread of ck's rising edges (below) | strobe runs at the corner |

### Strobe crosstalk

The strobe pair's four neighbours (two on each route) move the strobe's
edges, and with them both samplers' clocks. The blocks bench runs each
neighbour edge alone, lined up on the strobe's TX pad crossings, and records
the shift of the strobe receiver's output (`ck`) at each strobe rising edge
from 2 UI before to 10 UI after it. A lone neighbour bit moves an edge by
its rising shift at one bit plus its falling shift at the bit before, and
the spread that a neighbour can cause is the sum of those magnitudes over
the bits (the larger of lone 1 and lone 0). Summed over the four
neighbours, this is the peak-to-peak spread. The training centres the
edges' mean, so half of it is taken from each side of the eye.

The shifts are measured at `ck`, not derived from the pads. A neighbour's
far-end pulse reaches the RX pad with the strobe's own edge and peaks about
40 ps after the pads cross, and the receiver is still switching then, so
`ck` moves about five times as far as the pads' crossing does
(`doc/notes/strobe_crosstalk_term.md`). `pad_pp_s` gives the pads' figure
for comparison. The delay line between `ck` and the samplers is taken as
passing each shift on unchanged.

The margin rows of the specification (`blocks.margin_long_ui`,
`blocks.margin_short_ui`) are this margin at the codes that the logic found on
the bit-level lane.

## Voltage budget

At each sampler's instant the model reads both rails and sets them against
the threshold:

    voltage margin = min(upper - threshold, threshold - lower) - ladder step/2 - Q sigma_n

The ladder step is the largest step between adjacent taps of `vref_v`, half of
which the trim may leave. sigma_n is the samplers' input-referred noise,
`sampler_noise_v` of the block figures, which the `blocks` bench measures at
its corner (doc/datasheet.md, Sampler input noise). `budget()` takes it
unless you pass `noise_v`, and `centred_budget()`, which has no figures,
must be given it.

## Tables of the bit-level lane

`write_tables()` writes the folder described in the formats below.
`s0_ps.txt` and `s1_ps.txt` are `s0_s` and `s1_s` less the crossing delay
`t_x`, the mean of the rising and falling edge's crossings of mid-level. The
level of each context comes from the edge responses by the same superposition
as the eye, with every bit before b[m-2] equal to b[m-2] and no crosstalk.
Crosstalk enters the bit-level lane as a uniform term up to the peak-distortion
crosstalk (the larger of -X_up and X_lo). The noise, jitter and seed are
arguments, by default the figures' `sampler_noise_v`, 2 ps rms and 1.

## Eye for agreement

The specification compares the model's eye with the transistor lane's. The
model copies the lane's own run: the victim's bits (`lane.sent_stream`), each
bit launched on the TX grid from `t_launch0`, and the DQ route's two
aggressors with `lane.AGG_SEEDS[0]` and `[1]`, bit i from
`agg_t_phase + i UI` at their sources, as `lane.aggressor_stim` makes them.
Their crosstalk records are placed `xtalk_lead` (the victim's TX pad delay)
before those source edges, following the records' time reference. The four
aggressors of the strobe routes do not couple to the victim and are left out.
Each aggressor transition takes the crosstalk record of the victim level
found at its peak. No jitter or noise is added, and the waveform is measured
by `measure.eye` with exactly the window and threshold that the lane gives it.
If the lane bench does not know which grid point launches its first bit,
`first_launch()` finds it from the lane's own crossings at the sampler input.
The errors are |model - lane| / lane x 100 for the width and the height
(`lane.model_width_err_pct`, `lane.model_height_err_pct`, limit 20 %).

## Assumptions

Every estimate rests on these, and `Budget.assumes` names the values used.

- The lane is the sum of its transitions. The driver's rise and fall are kept
  apart, but anything in it that depends on more than the last transition is
  lost. With a fast rise after a slow fall this can put the level slightly
  beyond v_high, which the model counts as ISI.
- The worst pattern is taken cursor by cursor from the lone-bit pulses. On a
  route that does not ring (the routes have damping of about 1.1 and 1.6), p1
  never goes negative, the worst 1 is a lone 1 and the rail is exact.
- Crosstalk adds to the victim and depends only on the victim's level and
  the aggressor's edge. Both aggressors of a route share one phase.
- The strobe's neighbours switch lined up with the strobe's edges (as in the
  lane), and their shifts of `ck` add. The delay line passes them on
  unchanged.
- Random jitter is Gaussian, 2 ps rms on each edge. Sampler input noise is
  Gaussian, the `blocks` bench's measured figure at the corner. There is no supply noise, no vref kickback and no
  mismatch beyond the offsets given.
- The decision map is the blocks bench's `s0_s` and `s1_s`, within
  `e2e_residual_s` of the end-to-end runs.
- A rate from the model is an estimate, never a count of errors.

## Time references

Every time in the block figures counts from the **TX bit grid**: bit n of the
victim is launched by the bench clock's 50 % crossing at t = n UI (UI =
500 ps), rising crossings for even n, falling crossings for odd n.  An edge
response with t = 0 is the response to a transition launched at a grid point.
A strobe edge k of S0 decides at k ns + `s0_s[code]`, and S1 at k ns +
`s1_s[code]`, on the same grid.  An aggressor transition launched at t = 0 has
its bench source's ramp centred at t = `d_tx`, the victim's delay from its
launch to its TX pad's crossing. The neighbour's own pad crosses a few ps
after its source (`neighbour_pad_delay_ps` in the blocks bench).

The bit-level lane counts from the **data grid at the sampler input**: bit m
occupies [m UI, (m + 1) UI), its boundaries being the mean crossing of the
victim's rising and falling edge responses through the trip level
(mid-level, (v_low + v_high)/2).  The model converts one to the other by
subtracting that crossing delay `t_x`.

## The delay map

The blocks and lane benches simulate the delay line alone (`benches/dl_map.sp`)
on 46 codes: every 16th code (0, 16 ... 240), which carries the coarse bits'
load, and the whole bottom (1 ... 15) and top (241 ... 255) groups, which carry
the small bits' pattern and its carries. Four runs share the work, each
sharing its first code with the run before as a check on settling. Any other
code c = 16 m + j is its coarse code plus the bottom group's pattern scaled
by the local coarse step:

    d(c) = d(16 m) + [d(j) - d(0)] * [d(16 m + 16) - d(16 m)] / [d(16) - d(0)]

for the rise and the fall delay alike (`blocks.sparse_fill`). The scaling
matters, because the line's delay grows faster than its load at the fast
corner: a purely additive model of the bits is not used.

The `dl` bench simulates every code at ss and prints the sparse model's
largest error against that whole map (`map_model_err_ps`, a goal of 5 ps).
`make dl-ff` does the same at ff, and `make map-compare` trains the logic on
the sparse and the full map of one corner side by side
(`doc/notes/sparse_delay_map.md` records both).

## Block figures (`blocks.json`)

One JSON object a corner and bench run, SI units (s, V, A).

| key | what |
|---|---|
| `corner`, `vdd`, `temp`, `ui_s` | the run's corner, supply (V), temperature (C) and unit interval |
| `routes.long`, `routes.short` | one object each, below (short: segment A alone) |
| `dl_rise_s[256]`, `dl_fall_s[256]` | delay line alone with its lane loads: input rising crossing to `out` rising, and input falling to `outb` rising, at every code (the sparse map's model where `dl_map_codes` does not hold the code) |
| `dl_map_codes` | the codes that the delay map simulated: the sparse map's 46, or all 256 (`--full-map`) |
| `tdec_s0_s`, `tdec_s1_s` | each sampler's decision instant after its clock's 50 % crossing |
| `aperture_s` | sampler aperture at the corner |
| `duty_error_s` | largest duty error of the sampler clocks over the measured codes: the absolute deviation of cks-rise to cksb-rise from half a strobe period |
| `step_max_s`, `step_min_s` | largest and smallest step of `dl_rise_s` |
| `vref_v[32]` | each ladder tap's voltage at the corner (DC) |
| `sampler_offset_v` | systematic input offset of the sampler (no mismatch): the value of `dq_in` - vref at which it decides 1 half of the time, so that its threshold is vref + offset |
| `sampler_noise_v` | input-referred noise of the samplers, V rms, the larger of S0 and S1 (no mismatch), from `wendqs/sampler_noise.py`; must be positive |
| `fingerprint_idsat_a` | saturation current of an NMOS 1 um / 0.15 um at VGS = VDS = vdd |

Each route object:

| key | what |
|---|---|
| `edge_rise`, `edge_fall` | `{"t": [...], "v": [...]}`: the victim's lone rising (after a long run of 0) and falling (after a long run of 1) transition at the sampler input `dq_in`, from at least 1 UI before to at least 8 UI after the launch |
| `v_low`, `v_high` | settled levels of `dq_in` |
| `xtalk` | list of `{"aggressor": 1 or 2, "victim": 0 or 1, "edge": "rise" or "fall", "t": [...], "dv": [...]}`: the change of `dq_in` from its quiet level caused by one aggressor transition launched at t = 0 while the victim holds 0 or 1, from t = 0 or before to at least 8 UI after; all eight combinations, each once |
| `s0_s[256]`, `s1_s[256]` | each sampler's decision instant against the code, end to end (strobe replica, route, pads, rx_strobe, delay line, decision instant), unwrapped so that it rises with the code |
| `e2e_codes`, `e2e_residual_s` | the codes at which the end-to-end chain was simulated on the whole lane, and the largest difference there between that run and `s*_s` |
| `strobe` | the strobe pair's figures on this route, below |

The `strobe` object (`benches/strobe_edges.sp`, a quiet run and a run with
each neighbour edge alone):

| key | what |
|---|---|
| `tx_rise_s` | one rising crossing of DQS_t's TX pad, in bench time |
| `ck_delay_s` | from that crossing to `ck`'s rising crossing |
| `d_agg_s`, `offset_s` | a neighbour's source edge to its TX pad, and the neighbours' pad crossings less the strobe's that they were placed on |
| `edge` | `{"t", "st", "sc", "ck"}`: both RX pads and `ck` around a rising edge, t from DQS_t's TX pad crossing |
| `xtalk` | list of `{"aggressor": 3 to 6, "edge", "t", "dv_t", "dv_c"}`: the change of each RX pad caused by one neighbour edge, t from its TX pad crossing; all eight, each once |
| `timing` | list of `{"aggressor", "edge", "bits": [-2..10], "dt": [...]}`: the shift of `ck`'s rising edge at the strobe rising edge that follows the neighbour's TX pad crossing by that many UI |

## Checks on the block figures

`load_figures()` never fills in a value. Each of these raises `FiguresError`
with the file and the key in its message (for example
`routes.long.xtalk[2].dv`):

- a missing key, or a value that is not a finite number (a string, `null`,
  `true`, NaN, Infinity);
- a list of the wrong length (256 codes, 32 taps) or a record whose `t` and
  `v` differ in length;
- a time that does not increase strictly, or a record shorter than its span;
- an edge that does not start at its level or does not stay within 2 % of
  the swing of its final level over its last UI, a crosstalk record that does
  not start and end within 2 % of the swing of zero;
- `v_high` not above `v_low`, a ladder that is not monotonic, a crosstalk
  entry missing or repeated, a decision map that jumps by a UI or more
  between codes (not unwrapped) or falls from code 0 to 255, a code outside
  0..255;
- a strobe entry missing or repeated, `bits` other than -2 to 10, a shift
  that has not settled at its last bit, neighbours more than 0.1 UI from the
  strobe's edges, or `ck_delay_s` outside one strobe period.

Keys beyond these are ignored, so the blocks bench may add figures of its own.

## Tables of the bit-level lane

One folder per route.  Every file is plain text, one decimal number per line
(`$fscanf` with `%f` or `%d`), in the order given.

| file | lines | unit | what |
|---|---|---|---|
| `s0_ps.txt` | 256 | ps | S0's decision instant for each code on the data grid: strobe edge k decides at k * 1000 + value |
| `s1_ps.txt` | 256 | ps | S1's, likewise |
| `lvl_mv.txt` | 16 * 500 | mV | level at the sampler input at m UI + p ps, p = 0..499, for context c = 0..15, line 500 c + p; c = 8 b[m-2] + 4 b[m-1] + 2 b[m] + b[m+1] |
| `vref_mv.txt` | 32 | mV | each vref code's tap voltage |
| `params.txt` | 6 | | offset of S0 (mV), offset of S1 (mV), input noise (mV rms), random jitter (ps rms), crosstalk peak (mV, uniform), seed (integer) |

A sampler decides 1 when the level at its decision instant (plus jitter), plus
noise and crosstalk, exceeds its vref tap plus its offset.
