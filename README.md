# wendqs

wendqs is a hard macro: one HBM-style **write data slice** in SKY130 1.8 V.
Each DQ pin runs at 2 Gb/s, DDR on a forwarded differential strobe at 1 GHz,
over a short (1 dB at 1 GHz) or a long (3 dB) interposer route, with 16-bit
words at 125 MHz on the word side.  The lane that is built and simulated is
one DQ, the strobe pair and two neighbour aggressors on each route.  Its
distinguishing technique: each strobe edge has its own StrongARM sampler and
its own reference-ladder tap, so training can set each tap at the crossing
level that its sampler sees (cancelling its offset with no offset DAC), and
the strobe pair leaves the TX through replicas of the data's final 2:1 mux
and driver, so TX skew between DQ and DQS tracks over PVT.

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
```

The nine leaf blocks are xschem schematics in `xschem/` (netlisted into
`build/xschem/`); the levels above them (`spice/tx.sp`, `spice/rx.sp`) and the
benches (`benches/`) are hand-written SPICE.  The routes are the project's own
coupled RLGC ladders with skin and dielectric loss, written by
`wendqs/channel.py`; no compliance with any standard is claimed.

## Results

Every figure below names the run that made it and its source.  "Schematic"
means the transistor netlists of the xschem schematics, simulated in ngspice
with the kit's models, junction areas and estimated wire loads; nothing here
is from an extracted layout yet, and there is no model yet.

The lane figures come from one `signoff run signoff/wendqs.toml` on
2026-12-20 (the run CI makes), its `lane` bench at each corner: one DQ, the
strobe pair and two PRBS7 neighbours over the long route, every block on
transistors.  Its delay and vref codes are chosen by short block runs at the
corner, a stand-in for the training logic, which is not built yet.

| figure | tt | ss | ff | limit | run | source |
|---|---|---|---|---|---|---|
| PRBS7 bits compared after the 1010 preamble | 143 | 143 | 142 | >= 127 | `lane` | schematic |
| bit errors | 0 | 0 | 0 | 0 at every corner | `lane` | schematic |
| word errors at a fixed latency (20 words) | 0 | 0 | 0 | | `lane` | schematic |
| eye width at the sampler input (UI) | 0.985 | 0.976 | 0.985 | >= 0.5 at ss, extracted delay line | `lane` | schematic (delay line not drawn yet) |
| eye height at the sampler input (mV) | 1744 | 1667 | 1824 | >= 500 at ss, extracted delay line | `lane` | schematic (delay line not drawn yet) |
| centring error, worse sampler (ps) | 12.4 | 8.6 | 18.3 | <= 50 at ss, codes found by the logic | `lane` | schematic, codes from block runs |
| delay code chosen | 70 | 17 | 244 | | `lane` | schematic |
| energy, one DQ and 1/8 of the strobe pair (pJ/bit) | 4.38 | 4.01 | 4.90 | none (plan's target 2.5: unmet) | `lane` | schematic |
| slowest slew through the reference at a data crossing (mV/ps) | 15.5 | 11.4 | 21.1 | | `lane` | schematic |
| delay line, largest step over 256 codes (ps) | 17.3 | 20.8 | 18.7 | <= 25 at ss, extracted | `dl` (tt: `signoff sim ... dl --corner tt`) | schematic (not drawn yet) |
| delay line, smallest step (ps) | 2.2 | 3.2 | **-1.6** | plan: >= 0 at every corner (unmet at ff) | `dl` | schematic |
| delay line range (UI) | 2.78 | 2.85 | 2.49 | >= 1.1 at ff, extracted (plan: 2.0) | `dl` | schematic (not drawn yet) |
| route loss at 1 GHz, 50 ohm ports, pads excluded (dB) | short 1.000, long 3.000 | | | 1.0 and 3.0 | `make channel` (ngspice `.ac`) | channel ladders |
| lane simulation cost (CPU s a simulated bit) | 3.5 | 3.2 | 3.6 | plan's target 1 (unmet) | `lane` | schematic (ngspice, one thread a run) |

Not built yet, so no figure: the peak-distortion model and its margins
(`margin_long`, `margin_short`, `model_eye_*`), the training logic and its
benches, the logic's flow, the Liberty view, and the drawn delay line.  Block
figures are in [`doc/datasheet.md`](doc/datasheet.md); the eye at tt is
[`doc/plots/lane_eye_tt.png`](doc/plots/lane_eye_tt.png) and the routes'
loss [`doc/plots/channel_loss.png`](doc/plots/channel_loss.png).

What is not met or not built yet is in [`signoff/pending`](signoff/pending),
which CI prints; the plan's review and its coverage are in
[`doc/design_review.rst`](doc/design_review.rst); design failures and their
fixes are in [`doc/notes/`](doc/notes/).

## Running it

Two commands, each doing its own set-up on a fresh machine (a Python
environment with the pinned packages, the netlists and the channel ladders):

    make lane     # the main job: the transistor lane at tt through signoff (bits compared, bit errors, eye, centring, energy)
    make test     # the project's tests

`make lane` runs `signoff sim signoff/wendqs.toml lane --corner tt`.  CI
(`.ci/run`) installs what it uses, runs `make test`, then `signoff run` whole
on each configuration in `signoff/`, and prints `signoff/pending`.

## Tools the project needs

- **signoff**, the sign-off command of this machine (`signoff help`).  It runs
  the project's benches at the specification's corners and holds each figure
  to its limit in `signoff/wendqs.limits.toml` (an equal copy of the locked
  limits).  Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN
  means that everything that failed is on the pending list.
- ngspice 45, xschem, GNU make, Python 3.11 (numpy, scipy, matplotlib, pytest
  and cocotb, pinned in `pyproject.toml`), and the sky130A kit under
  `$PDK_ROOT`.

## Layout of the repository

| path | what |
|---|---|
| `xschem/` | the nine leaf blocks, one schematic each |
| `spice/tx.sp`, `spice/rx.sp` | TX and RX above the leaves |
| `spice/behavioural/` | behavioural stand-ins used to bring the lane up; never signed off |
| `benches/lane.sp`, `benches/lane_tdec.sp` | the lane deck and the samplers' decision-instant deck |
| `benches/blocks/` | design benches of each block |
| `wendqs/` | channel generator, lane bench script, code-step bench (`make codestep`), measurement, PRBS, ngspice runner |
| `tests/` | tests of the channel, the measurement and the lane bench's analysis |
| `signoff/` | sign-off configuration, the locked limits' copy, the pending list |
| `doc/` | design review table, datasheet, notes, plots |
