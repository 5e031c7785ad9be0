# wendqs

wendqs is a hard macro: one HBM-style **write data slice** in SKY130 1.8 V.
Each DQ pin runs at 2 Gb/s, DDR on a forwarded differential strobe at 1 GHz,
over a short (1 dB at 1 GHz) or a long (3 dB) interposer route, with 16-bit
words at 125 MHz on the word side.  The lane that is built and simulated is
one DQ, the strobe pair and two neighbour aggressors on each route.  Its
distinguishing technique: each strobe edge has its own StrongARM sampler and
its own reference-ladder tap, which training trims at that sampler's own data
crossing, and the strobe pair leaves the TX through replicas of the data's
final 2:1 mux and driver, so TX skew between DQ and DQS tracks over PVT.  On
transistors the trim does not cancel a sampler's offset: in the lane, with
matched devices, the trained taps sit 7 to 31 mV below the data's crossing
level at tt, ss and ff, and over 20 mismatch samples at tt the sampler bench
leaves 56.9 to 72.5 mV against the 15 mV stretch row (datasheet, "Reference
trim on transistors").

## Block diagram

```
 word side                       TX (spice/tx.sp)                          routes (bench)
 d0..d7 @250M --> tx_ser: capture on c4, 8:4 (c4), 4:2 (c2), 2:1 (c1) --q----> tx_drv A+B --> pad_esd --> DQ    (3 dB, 2 neighbours)
 ck 1 GHz ------> tx_clkgen: c1/c1b, c2 = /2, c4 = /4, cw = /8        replica 2:1 (1/0) --qs_t--> tx_drv A+B --> pad_esd --> DQS_t
                                                                      replica 2:1 (0/1) --qs_c--> tx_drv A+B --> pad_esd --> DQS_c
 ------------------------------------------------------------------------------------------------------------------------------
                                 RX (spice/rx.sp)
 DQ    --> pad_esd --> dq_in -+-> sampler S0 (StrongARM, strobe rising, ref vref0) --+--> deser 1:8 --> q0..q7, ck250
                              +-> sampler S1 (StrongARM, strobe falling, ref vref1) -+      (S0 retimed by a latch open while ck is low)
 DQS_t/c --> pad_esd --> rx_strobe --> delay_line (8-bit code) --> cks (S0, deser ck), cksb (S1, deser ckb)
 vref: res_high_po ladder, 32 taps over 400 mV about VDD/2; one transmission-gate tap tree per sampler (code0 -> vref0, code1 -> vref1)
 ------------------------------------------------------------------------------------------------------------------------------
                                 logic (rtl/wendqs_logic.sv): control on cw, TX path on clk250 = c4, RX path on ck250
 tx_word[15:0] (cw) --> gearbox_tx 16:8 on clk250 (or PRBS7 / 1010 / 0101 / 16'h00FF) --> d0..d7
 q0..q7, ck250 --> two PRBS7 checkers (S0's bits, S1's bits), ones counters, gearbox_rx 8:16 with slip --> rx_word[15:0] (ck250)
 regs (port registered both ways), seq (reset, bias, ladder settle, train, run), train2d, all on cw
     --> delay code dl0..dl7, vref codes s0c, s1c, en_b, en_rx, deser reset (static levels)
```

Eight leaf blocks are xschem schematics in `xschem/` (netlisted into
`build/xschem/`); the delay line is a hand-written netlist
(`spice/delay_line.sp`) and is drawn (`layout/delay_line.tcl`, a Magic script:
DRC and LVS clean, capacitance extracted). The levels above the leaves
(`spice/tx.sp`, `spice/rx.sp`) and the benches (`benches/`) are hand-written
SPICE.  The logic is synthesisable
SystemVerilog; it trains the lane by itself (delay code and one reference tap
a sampler) and meets the analog lane only at the pins of `spice/tx.sp` and
`spice/rx.sp`.  The routes are the project's own
coupled RLGC ladders with skin and dielectric loss, written by
`wendqs/channel.py`; no compliance with any standard is claimed.

## Results

Every figure names the run that made it and its source.  "Schematic" means
the leaves' transistor netlists (xschem), simulated in ngspice with the
kit's models and junction areas; "extracted" means the drawn delay line's
capacitance extraction (`make extract`), which every bench of the lane
simulates in place of its schematic; "model" means the peak-distortion model
built from block runs at the same corner ([`doc/model.md`](doc/model.md)).
Lane figures are "schematic, delay line extracted".

The figures come from one `.ci/run` in a fresh clone with an empty HOME on
2026-12-22 (commit cc7dfe5): the `lane`, `blocks`, `dl`, `sampler`,
`sampler_sf_cold`, `logic` and `flow` benches of `signoff run
signoff/wendqs.toml`, `signoff run signoff/delay_line.toml` for the drawn
delay line and `signoff run signoff/liberty.toml` for the Liberty view.
`lane` runs the block measurements of the long route, builds the model,
trains the RTL on the model's bit-level lane in Icarus, and carries PRBS7
through the whole transistor lane (one DQ, the strobe pair and two PRBS7
neighbours on each route) on the codes that the logic found.  The rows marked
`make dl-ff` come from that target's last run, outside CI.

| figure | tt | ss | ff | limit | run | source |
|---|---|---|---|---|---|---|
| PRBS7 bits compared after the 1010 preamble | 143 | 142 | 142 | >= 127 | `lane` | schematic, delay line extracted |
| bit errors | 0 | 0 | 0 | 0 at every corner | `lane` | schematic, delay line extracted |
| word errors at a fixed latency (20 words) | 0 | 0 | 0 | | `lane` | schematic, delay line extracted |
| eye width at the sampler input (UI) | 0.980 | 0.981 | 0.979 | >= 0.5 at ss, extracted delay line | `lane` | schematic, delay line extracted |
| eye height at the sampler input (mV) | 1751 | 1666 | 1865 | >= 500 at ss, extracted delay line | `lane` | schematic, delay line extracted |
| delay code found by the logic | 145 | 72 | 195 | | `lane` (RTL on the model) | model |
| vref codes found by the logic, S0 / S1 | 13 / 12 | 10 / 11 | 18 / 18 | | `lane` (RTL on the model) | model |
| centring error, worse sampler (ps) | 12.1 | 6.9 | 30.0 | <= 50 at ss, the logic's codes | `lane` | schematic, delay line extracted |
| centring predicted, S0 / S1 (ps) | -4.1 / -8.4 | -2.8 / +0.4 | +34.4 / +25.8 | | `lane` | model |
| centring measured, S0 / S1 (ps) | -7.4 / -12.1 | -4.7 / -6.9 | +30.0 / +23.2 | | `lane` | schematic, delay line extracted |
| model eye width error against the lane (%) | 1.58 | 1.44 | 1.52 | <= 20 | `lane` | model and schematic |
| model eye height error against the lane (%) | 2.6 | 2.5 | 1.0 | <= 20 | `lane` | model and schematic |
| timing margin at 1e-12, long route (UI) | 0.332 | 0.291 | 0.307 | >= 0.15 | `blocks` | model (estimate) |
| timing margin at 1e-12, short route (UI) | 0.363 | 0.327 | 0.339 | >= 0.25 | `blocks` | model (estimate) |
| strobe crosstalk in the budget, each side, long / short (ps) | 20.2 / 10.6 | 26.6 / 12.9 | 14.6 / 8.9 | | `blocks` | model, from transistor runs |
| sampler input noise, larger of S0 / S1 (mV rms) | 0.314 | 0.350 | 0.288 | | `blocks` | schematic |
| training time, long route (us) | 75.7 | 77.4 | 76.4 | <= 100 (stretch) | `blocks` (RTL on the model) | model |
| retraining interval, supply 15 mV/s and 1 C/s at once (s) | 3.84 | 2.96 | 3.58 | | `blocks` (`wendqs/retrain.py`) | model, from transistor runs |
| end-to-end runs against the delay map, largest residual, long / short (ps) | 1.8 / 1.8 | 3.9 / 4.0 | 2.0 / 2.1 | 5 (the bench's own check) | `blocks` | schematic, delay line extracted |
| vref ripple at the decision instants (mV p-p) | 4.8 | 4.9 | 6.8 | half a step | `lane` | schematic, delay line extracted |
| trained taps less the data's crossing level at the sampler input, S0 / S1 (mV) | -9.8 / -22.9 | -19.8 / -7.4 | -31.6 / -31.1 | none (T6) | `lane` | schematic, delay line extracted |
| neighbours' TX pad crossings less the victim's, DQ route (ps) | -1.6 | -1.8 | -1.7 | lined up | `lane` | schematic, delay line extracted |
| strobe edge wander at `ck` / `cks`, peak to peak (ps) | 35.1 / 40.8 | 45.9 / 47.8 | 24.4 / 27.1 | none (the budget takes half of ck's worst spread a side) | `lane` | schematic, delay line extracted |
| strobe edge wander at `cks` predicted, peak to peak / rms (ps) | 35.3 / 6.9 | 46.0 / 9.2 | 25.3 / 5.0 | measured 7.8 / 9.8 / 5.6 rms | `lane` | model |
| strobe receive pads, lowest / highest (V) | -0.19 / 1.91 | -0.08 / 1.76 | -0.31 / 2.09 | kit's device ranges (exceeded, pending) | `lane` | schematic, delay line extracted |
| DQ receive pad, lowest / highest (V) | -0.11 / 1.88 | -0.08 / 1.80 | -0.22 / 2.00 | kit's device ranges (exceeded at ff, pending) | `lane` | schematic, delay line extracted |
| DQ TX pad, lowest / highest (V) | -0.06 / 1.87 | -0.05 / 1.77 | -0.07 / 1.96 | kit's device ranges (exceeded at ff by 12 mV) | `lane` | schematic, delay line extracted |
| energy, one DQ and 1/8 of the strobe pair (pJ/bit) | 4.48 | 4.07 | 4.89 | none (target 2.5: unmet, goal) | `lane` | schematic, delay line extracted |
| delay line, largest step over 256 codes (ps) | | 9.60 | 10.50 | <= 25 at ss, extracted; target 17 at ff | `dl` (ss), `make dl-ff` (ff) | extracted |
| delay line, smallest step (ps) | | **-5.70** | **-8.50** | target >= 0 (unmet, goal) | `dl` (ss), `make dl-ff` (ff) | extracted |
| delay line range (UI) | | 2.414 | 2.049 | >= 1.1 at ff, extracted | `dl` (every code at ss, codes 0 and 255 at ff) | extracted |
| delay line's own duty error, worst code (ps) | | -36.9 | 12.6 | target 5 (unmet, goal) | `dl` (ss), `make dl-ff` (ff) | extracted |
| sparse delay map's largest error against every code (ps) | | 3.53 | 4.55 | target 5 (goal) | `dl` (ss), `make dl-ff` (ff) | extracted |
| drawn delay line range (UI) | 2.34 | 2.42 | 2.05 | >= 1.1 at every corner | `dl_ends` (`signoff/delay_line.toml`) | extracted |
| drawn delay line: DRC, LVS, extraction | pass | | | zero errors, match | `signoff/delay_line.toml` | layout |
| sampler offset after the trim, worst of 20 mismatch samples (mV) | 72.5 (CI run of 1ab4cc8, the deck at reltol 1e-4); in the run of cc7dfe5 19 trimmed, worst 86.1, seed 12 no trim | | | <= 15 (stretch, unmet) | `sampler` (tt) | schematic |
| sampler trim at sf, 1.89 V, -40 C (samples trimmed) | 1 of 1 | | | >= 1 | `sampler_sf_cold` | schematic |
| logic bench failures (retraining and short-range cases included, CI run of 8922628); unknown outputs after reset | 0; 0 | | | 0; 0 | `logic` | RTL on the behavioural lane |
| least settle from a setting's change to a decision that a count uses (ns) | 70.05 | | | >= 64 (goal) | `logic` | RTL on the behavioural lane |
| routed logic: violations; worst setup / hold slack over the slow and fast corners (ns), CI run of bfd281d | 0; +0.331 / +0.125 | | | 0; >= 0 / >= 0 | `flow` | RTL through the OpenROAD flow |
| Liberty view of the lane macro (49 signal pins, 7 pg_pins, area 87,485 um2 estimated) | liberty check pass on 3 files; settings' capacitance within 0.001 % of a run again | | | pass | `signoff/liberty.toml` | schematic |
| Liberty q arcs against two samplers and deser on PRBS7 with the lane's drive, 40 fF: least margin of the view (ps); q7's latest rise, stream / view (ps), CI run of bfd281d | -0.15; 198.5 / 218.3 | -0.20; 246.6 / 270.4 | -0.17; 163.2 / 178.5 | >= -2 | `q_stream` (`signoff/liberty.toml`) | schematic |
| Liberty and Verilog views rebuilt equal to `lib/` | 4 of 4 files equal | | | equal | `[[rebuilt]]`, `make liberty` | schematic |
| route loss at 1 GHz, 50 ohm ports, pads excluded (dB) | short 1.000, long 3.000 | | | 1.0 and 3.0 | `make channel` (ngspice `.ac`) | channel ladders |

The `dl` bench runs at ss and ff only, the corners of its rows; its strobe is
a clean one (40 ps edges through 100 ohm), while the blocks bench's delay map
takes the lane's strobe at code 0.  The blocks and lane benches simulate the
delay map on 46 codes and model the rest ([`doc/model.md`](doc/model.md),
"The delay map"); `make map-compare` showed the same trained codes on the
sparse and the full map at ss, with margins 0.003 UI apart
([`doc/notes/sparse_delay_map.md`](doc/notes/sparse_delay_map.md)).  The
short route on transistors at ss (`make lane-short`) was last run with the
first delay line design: 142 bits, no error, eye 0.979 UI and 1669 mV,
centring 22.4 ps.

Where the supply and temperature ranges cross, the extracted delay line's
range falls to 1.31 UI at ff, 1.89 V, 125 C (`make strobe-ranges`).  There
most strobe phases leave each sampler one crossing in the range, and the
training takes its eye between that crossing and an end of the range;
`make lane-hot` (commit 60d4760, schematic, delay line extracted) carried
143 PRBS7 bits with no error through the transistor lane at ff, 1.89 V,
125 C on the codes that the logic found on the model
([`doc/datasheet.md`](doc/datasheet.md), "The delay line's range and the
training").  At -40 C with tt at 1.71 V and ss at either supply the strobe
dies in the line at the upper codes, the training's crossing scan reaches
them and ends NO_CLOCK, so the slice cannot be trained and PRBS7 is unmet
there (pending row `prbs_cold`; read from the RTL, not run).

CI (`.ci/run`) took 34.3 minutes and 3.50 CPU-hours (12,600 CPU s) on 8
cores in the fresh-clone run of ac334c0, with a peak load of 9.00.  It aims
at 30 minutes and at most 3.5 CPU-hours; the wall is over and the CPU at the
bound, and earlier runs were over it (pending row `ci_cpu_budget`, which
lists them).  Machines differ, and so do hours on one machine: the same
benches took 24 minutes and 2.71 CPU-hours in a fresh-clone run of 067ad0f on
a faster machine, and 68.4 minutes and 8.06 CPU-hours in the run of 482b7cc
here on a slower hour.  So `.ci/run` first times a fixed reference deck
(`benches/reference.sp`, about a minute) alone and prints the total CPU also
in units of that deck: 379.3 decks in the run of ac334c0, where one deck took
33.2 CPU s alone, and 666 in the run of 482b7cc, where it took 43.5
([`doc/notes/ci_cpu_extracted.md`](doc/notes/ci_cpu_extracted.md)).
Its configurations run side by side and every simulation takes a core from
one pool shared by all of them (`wendqs/cores.py`), so the load stays near
the core count (runs are served in the order they asked, the flow's and the
logic bench's whole takes first, then the lane bench's runs, whose chain is
the longest); a run that waits for a core says so once, with the number of
runs ahead of it.  `.ci/run` prints each stage's wall and CPU, the peak load
and an estimate of the wall on a 2-core machine.  `signoff/crossed.toml`,
`signoff/delay_line.toml` and `signoff/liberty.toml` ended SIGNOFF PASS, and
`signoff/wendqs.toml` SIGNOFF OPEN: every row of the specification met at
tt, ss and ff (PRBS7 is unmet at ss, 1.71 V, -40 C, where the training ends
NO_CLOCK: pending row `prbs_cold`), the three faults caught, three goals
met (the sparse map's error, the least settle and the duty error's upper
bound) and four goals open on the pending
list (energy, the delay line's duty error and smallest step, the sampler's
aperture).  `signoff run --release` on each configuration of
06b7782 (a fresh clone, empty HOME, 2026-12-22) ended `SIGNOFF PASS crossed`,
`SIGNOFF PASS delay_line` and `SIGNOFF PASS wendqs` (wendqs in 105 minutes of
wall, sharing the machine with other runs).

Block figures, the register map, the timing budget at each corner, energy by
supply, the drift that the margin allows and the retraining interval, the
samplers' noise and their figures at the sf and fs corners, the Liberty view
and the routed logic are in [`doc/datasheet.md`](doc/datasheet.md); the logic in
[`doc/logic.md`](doc/logic.md); the crossed corners in
[`doc/crossed.md`](doc/crossed.md).  Plots, each naming the CI run that drew it: the eye at ss on
transistors with the extracted delay line
([`doc/plots/lane_eye_ss.png`](doc/plots/lane_eye_ss.png)), delay against
code at ss beside the sparse map's model
([`doc/plots/dl_delay_vs_code_ss.png`](doc/plots/dl_delay_vs_code_ss.png)), a
training trace at ss on the model built from that run's block simulations
([`doc/plots/training_trace_ss.png`](doc/plots/training_trace_ss.png)) and the
model's margin scan at ss
([`doc/plots/margin_scan_ss.png`](doc/plots/margin_scan_ss.png)), all four
from the CI run of cc7dfe5 (`make plots-ci RUN=<clone>`); the routes' loss
([`doc/plots/channel_loss.png`](doc/plots/channel_loss.png)), the drawn delay
line ([`doc/plots/delay_line_layout.png`](doc/plots/delay_line_layout.png))
and the routed logic ([`doc/plots/flow_routed.png`](doc/plots/flow_routed.png)).

What is not met or not built yet is in [`signoff/pending`](signoff/pending),
which CI prints; the design review and its coverage are in
[`doc/design_review.rst`](doc/design_review.rst); design failures and their
fixes are in [`doc/notes/`](doc/notes/).

## Running it

Two commands, each doing its own set-up on a fresh machine (a Python
environment with the pinned packages, the netlists, the channel ladders, and
the delay line's GDS and extraction):

    make lane     # the main job: block runs, model, training, then the transistor lane at tt
    make test     # the project's tests

`make lane` runs `signoff sim signoff/wendqs.toml lane --corner tt` and
shows the bench's log while it runs (signoff sim itself prints the figures
at the end).  CI
(`.ci/run`) installs what it uses, runs `make test`, then `signoff run` whole
on each configuration in `signoff/`, prints `signoff/pending`, and prints the
wall and CPU time of each stage.  `make layout` draws the delay line
(`build/layout/delay_line.gds`), `make extract` extracts it, and `signoff run
signoff/delay_line.toml` judges the drawn block.  `make liberty` writes the
Liberty view of the lane macro and its Verilog view (`build/liberty/`; `make
liberty-commit` copies them to `lib/`, which CI holds equal to the build, and
`signoff run signoff/liberty.toml` judges them), and `make flow` runs
the logic through the OpenROAD flow.  Longer runs outside CI: `make logic-sweep`
(the training over 1 UI of code-0 phases), `make crossed` (crossed corners), `make reference` (the reference deck alone),
`make lane-short` (the short route at ss), `make strobe-maps` and `make strobe-ranges` (the delay line's
maps and range where supply and temperature cross), `make lane-hot` (the lane at ff, 1.89 V, 125 C), `make codestep`, `make dl-ff`
(every code of the delay line at ff), `make sampler-corners` (the samplers at the kit's sf and fs corners) and `make map-compare` (the sparse delay
map beside the full one, `MAP_CORNER=ss` by default).

## Tools the project needs

- **signoff**, the sign-off command of this machine (`signoff help`).  It runs
  the project's benches at the specification's corners and holds each figure
  to its limit in `signoff/wendqs.limits.toml` (an equal copy of the locked
  limits).  Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN
  means that everything that failed is on the pending list.
- ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog 13, Yosys (its built-in `read_slang`),
  OpenROAD with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME`,
  GNU make, Python 3.11 (numpy, scipy, matplotlib, pytest and cocotb, pinned
  in `pyproject.toml`), and the sky130A kit under `$PDK_ROOT`.

## Layout of the repository

| path | what |
|---|---|
| `xschem/` | eight leaf blocks, one schematic each |
| `spice/delay_line.sp` | the delay line's netlist (stage, switched MIM units, bias, code drivers, output) |
| `layout/` | the delay line's layout script (Magic Tcl) and its plot |
| `lib/` | the Liberty view of the lane macro, one file a corner, and its Verilog view (generated by `wendqs/liberty.py`) |
| `flow/` | the logic's OpenROAD flow configuration, constraints and plot |
| `spice/tx.sp`, `spice/rx.sp` | TX and RX above the leaves |
| `spice/wendqs_lane.sp` | the lane macro around TX and RX, with the Liberty view's pins |
| `spice/behavioural/` | behavioural stand-ins used to bring the lane up; never signed off |
| `rtl/` | the word-side logic (SystemVerilog): gearboxes, PRBS, checkers, registers, sequencer, training |
| `tb/` | the behavioural bit-level lane and the cocotb cases of the logic bench |
| `benches/` | the lane, block-run and sampler decks; `benches/blocks/` the design benches of each block |
| `wendqs/` | the benches' scripts (lane, blocks, dl, logic, sampler and its noise, flow, crossed corners, sampler corners, strobe maps, code steps), the lane decks' shared parts and ngspice runner (`lanedeck.py`), the model, the retraining interval, channel generator, Liberty characteriser, extraction merge, measurement, PRBS, plots |
| `tests/` | tests of the measurements, the model, the logic and the benches' analysis; `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits' copies, the pending list |
| `doc/` | datasheet, logic, model, channel, crossed corners, design review, notes, plots |
