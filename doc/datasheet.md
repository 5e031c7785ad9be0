# wendqs datasheet

wendqs is one HBM-style write data slice lane in SKY130 1.8 V: DQ at 2 Gb/s
DDR on a forwarded 1 GHz differential strobe, over the project's own short
(1 dB) and long (3 dB) interposer route models. It trains itself: the logic
sets the strobe's delay code and one reference tap for each sampler. The
supply is 1.8 V +-5 % and the junction range -40 to 125 C. The corners are tt
(1.80 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff
(1.89 V, -40 C, low).

Every figure names the run that made it and its source. "Schematic" means the
leaves' transistor netlists (xschem, and the hand-written delay line) with the
kit's models, junction areas and estimated wire loads. "Model" means the
peak-distortion model (`doc/model.md`) built from block runs at the same
corner. "Extracted" means the drawn delay line's capacitance extraction; it
appears only in the delay line's own section. The lane's figures against the
specification are in the README.

## Pins of the lane (levels above the leaves)

| pin | dir | what |
|---|---|---|
| `ck_p`, `ck_n` | in | 1 GHz forwarded clock, differential, CMOS levels |
| `rst` | in | TX reset, active high: dividers held at 0 |
| `d0`..`d7` | in | word-side byte, captured on c4's rising edge; d0 is sent first |
| `c4`, `cw` | out | 250 MHz clock of the word-side logic, 125 MHz word clock |
| `en_b` | in | segment B of every driver (long route: on) |
| `dq`, `dqs_t`, `dqs_c` | out | TX pads (200 fF each) |
| `dq`, `dqs_t`, `dqs_c` | in | RX pads (200 fF each) |
| `en_rx` | in | strobe receiver enable |
| `rst` (RX) | in | deserialiser reset, active high |
| `dl0`..`dl7` | in | delay code, LSB first |
| `s0c0`..`s0c4`, `s1c0`..`s1c4` | in | reference codes of samplers S0 and S1, LSB first (0.27 to 0.28 pF on bit 0) |
| `q0`..`q7` | out | received byte in time order; changes on ck250's falling edge |
| `ck250` | out | RX word clock (strobe / 4) |

## Leaf blocks

| block | MOS | function | figures (tt / ss / ff) | deck |
|---|---|---|---|---|
| tx_clkgen | 57 | c1/c1b buffers, TSPC dividers /2 /4 /8, async reset | c2, c4, cw at 0 within 0.6 mV during reset | `benches/blocks/tx_ser_tb.sp` |
| tx_ser | 132 | capture on c4, 8:4 (c4), 4:2 (c2), 2:1 (c1); replicas for qs_t, qs_c | 144 bits exact at each corner; q - qs_t -1.9 to +2.3 ps; qs_t duty 50.1-50.5 %; q 20-80 % 47 / 60 / 39 ps; capture to first bit 1.29-1.37 ns | `benches/blocks/tx_ser_tb.sp` |
| tx_drv | 16 | NAND/NOR predriver, push-pull, en low = high-Z | pull-up / pull-down at mid-rail 69.8/70.8, 77.2/95.0, 63.7/56.5 ohm; far-end 20-80 % 84, 100-106, 66-72 ps into the long-route estimate | `benches/blocks/tx_drv_tb.sp` |
| pad_esd | 2 | gate-grounded NMOS and gate-tied PMOS clamps, pad metal, met4 strap | 199.5 / 208.0 / 190.8 fF small-signal at VDD/2; 201.7 / 211.0 / 192.5 fF over the swing | `benches/blocks/pad_esd_tb.sp` |
| rx_strobe | 32 | two cross-coupled inverter chains | duty error <= 0.47 / 1.22 / 1.00 ps; delay 238-285 / 294-340 / 192-235 ps; ck/ckb skew <= 1.21 ps | `benches/blocks/rx_strobe_tb.sp` |
| delay_line | 343 | 16 starved stages, 16 switched MIM units each, restoring inverters | see Delay line below | `benches/dl.sp`, `benches/dl_ends.sp` |
| sampler | 23 | StrongARM (lvt input pair 20/0.15), NOR SR latch | ck-to-q at 1 mV 300 / 378 / 218 ps; decision instant 27.5-29.5 / 35.7-39.6 / 18.4-20.3 ps after ck; aperture 23.7 / **35.4** / 16.1 ps (ss over the 25 ps target); offset sigma 4.5 mV by Pelgrom | `benches/blocks/sampler_tb.sp` |
| vref | 268 | 139-unit res_high_po ladder, 5-level lvt TG tree per output, 1.17 pF MIM | step 12.95 / 12.30 / 13.60 mV; with both taps stepping full scale in opposite directions, settles to half a step in <= 20 / 29 / 13.5 ns (limit 64); a full-scale step of one tap with the other held, as in the trim, does not settle to half a step within 64 ns at ss (below); ladder 165 / 131 / 207 uA | `benches/blocks/vref_tb.sp` |
| deser | 155 | S0 retime latch, demux, divider /4, word register on ck250's fall | every word exact with 110 and 300 ps decision delays | `benches/blocks/deser_tb.sp` |

### Reference ladder settling

The vref bench steps vref0 and vref1 full scale at the same instant in
opposite directions, so each output's pull on the shared ladder is mostly
cancelled by the other's, and its settling figures above hold for that case
only. The training moves one tap while the other holds. Scratch copies of
`benches/blocks/vref_tb.sp` at ss (schematic, netlists of commit 15e557d,
samplers clocked as in the bench) with one tap stepped and the other held
read each output at its sampler's decision instants against its value about
129 ns after the change (half a step is 6.1 mV):

| change | output | 29 ns after | 59 ns after | within half a step from |
|---|---|---|---|---|
| vref0 0 to 31, vref1 at 16 | vref0 | 32.1 mV short | 10.1 mV short | 72 ns |
| vref0 0 to 31, vref1 at 16 | vref1 (held; 43 mV at most) | 29.6 mV low | 10.0 mV low | 72.5 ns |
| vref0 31 to 0, vref1 at 16 | vref0 | 26.8 mV high | 8.6 mV high | 68 ns |
| vref1 31 to 0, vref0 at 13 | vref1 | 26.4 mV high | 8.5 mV high | 68.5 ns |
| vref0 16 to 0, vref1 at 16 | vref0 | 10.7 mV high | 3.4 mV high | 44 ns |
| vref1 31 to 12, vref0 at 13 | vref1 | 19.3 mV high | 6.5 mV high | 61.5 ns |
| vref1 31 to 12, vref0 at 13 | vref0 (held; 32 mV at most) | 19.8 mV high | 6.7 mV high | 62 ns |
| vref0 31 to 13 and vref1 16 to 0 at once | vref1 | 25.6 mV high | 8.3 mV high | 67.5 ns |
| vref0 31 to 13 and vref1 16 to 0 at once | vref0 | 29.8 mV high | 9.7 mV high | 71 ns |

A full-scale step of one tap therefore does not settle to half a step within
64 ns at ss, and it moves the held tap by up to 43 mV (pending row
`vref_single_tap_settle`; `doc/notes/vref_single_tap_settle.md`). The
training's large moves of a tap are the trim's (S0's tap 16 to 0 at its
start, the trimmed sampler's tap 31 to 0 between its two patterns, and S0's
tap to its trimmed code while S1's goes 16 to 0 at S1's start) and S1's tap
31 to about 12 into the edges step, with S0's held. At ss every tap whose
decisions the next point counts is within half a step 44 to 68.5 ns after its
change (the trim counts only the trimmed sampler), and a point's first
decision is sampled at least 70 ns after the change (Training). These moves
were not run at tt or ff, nor at the crossed corners.

## Delay line

The delay line (`spice/delay_line.sp`, drawn by `layout/delay_line.tcl`) is 16
equal stages. Each is a current-starved inverter whose node x carries 16
switched MIM units of 1 x 1 um, followed by two restoring inverters, so every
stage sees a sharp input and its delay depends only on its own load. The
units of a stage sit in five groups on the code bits: 8 on code7, 4 on code6,
2 on code5, 1 on code4, and 1 on one of the small bits (code3 on 8 stages,
code2 on 4, code1 on 2, code0 on 1, one unit held off). Every unit has its own
transmission gate. The loaded nodes alternate in direction from stage to
stage, and each bit has as many units on rising as on falling nodes. A
constant-gm core biases the starve devices; the PMOS side runs 1.5 times the
NMOS current.

Bare schematic, all 256 codes (`signoff sim signoff/wendqs.toml dl --corner C
--schematic` before the estimated plate loads went in, 60 fF on each output):

| | tt | ss | ff |
|---|---|---|---|
| largest step (ps) | 4.85 | 5.60 | 4.48 |
| smallest step (ps) | -0.17 | -8.23 (127 to 128) | 0.52 |
| range (UI) | 1.68 | 2.00 | 1.50 |
| insertion delay at code 0 (ps) | 1813 | 2277 | 1461 |
| duty error of out, codes 0 64 127 128 192 255 (ps) | 5.5 | 4.9 | 6.4 |
| out to outb skew (ps) | 14.3 | 18.4 | 3.2 |

Every bench of the lane simulates the drawn block's extraction (`make
extract`: Magic's capacitance extraction with parallel fingers merged), with
60 fF on each output. All 256 codes at ss and ff come from the `dl` bench in
the CI run of 2026-12-20 (a clean strobe, 40 ps edges through 100 ohm); tt
comes from the `blocks` bench's delay map (`signoff sim signoff/wendqs.toml
blocks --corner tt` on commit 96afa26, the strobe copied from the lane at
code 0). All extracted:

| | tt | ss | ff |
|---|---|---|---|
| largest step (ps) | 7.4 | 9.6 | 10.5 |
| smallest step (ps) | -6.1 | -5.7 | -8.5 |
| steps below zero (each a carry into code4) | 15 | 15 | 15 |
| range (UI) | 2.33 | 2.41 | 2.05 |
| insertion delay at code 0 (ps) | 2828 | 3540 | 2307 |
| delay at code 255 (ps) | 3995 | 4747 | 3330 |
| own duty error, worst code (ps) | -26.4 (255) | -36.9 (254) | +12.6 (134) |

In CI the `dl` bench simulates every code at ss only, where the step row
binds, and codes 0 and 255 at ff for the range row (2.049 UI in `signoff sim
signoff/wendqs.toml dl --corner ff`). The whole map at ff is `make dl-ff`,
outside CI; its last run (extracted, this machine loaded at 4 to 7) gave a
largest step of 10.5 ps against the 17 ps target at ff, the smallest -8.5 ps,
a range of 2.045 UI, and a sparse-map error of 4.55 ps (1.31 ps rms) against
the 5 ps target, in 930 CPU s.

The own duty error is the in-fall-to-out-fall delay less the in-rise-to-out-rise
delay at each code. The datasheet targets (every step >= 0, duty error at most
5 ps) are missed on the extraction and stay on `signoff/pending`
(goals `spec.dl_min_step` and `spec.dl_duty`, pending). The specification's rows hold:
the largest step at ss is 9.6 ps against 25 ps, and the range at ff is 2.05 UI
against 1.1 UI.

Drawn block (`signoff run signoff/delay_line.toml`, CI): 287.2 x 93.1 um
(26,738 um2), 6,188 fF of wiring capacitance (Magic, capacitance only), DRC
clean in the kit's KLayout deck and Magic's full rules, LVS matched. Codes 0
and 255 alone (`dl_ends`, 60 fF a side, 50 ps input edges), schematic beside
extracted:

| | tt | ss | ff |
|---|---|---|---|
| range, schematic / extracted (UI) | 1.68 / 2.34 | 2.00 / 2.42 | 1.50 / 2.05 |
| insertion delay, schematic / extracted (ps) | 1813 / 2812 | 2277 / 3536 | 1461 / 2301 |
| duty error at code 0, schematic / extracted (ps) | 2.9 / 1.5 | 4.7 / 1.7 | -3.1 / 1.5 |
| duty error at code 255, schematic / extracted (ps) | 5.5 / **-22.6** | -1.2 / **-38.2** | -6.4 / **-11.6** |
| supply current at code 0 and 255, extracted (mA) | 5.0, 7.6 | 5.0, 7.8 | 5.1, 7.4 |

The wiring adds 18 fF to each node x, 7 fF to each stage output and up to
33 fF to each starve node, so the extracted line is about 40 % slower than
its schematic and its range larger. At the top codes its nodes take most of a
half period at ss, so the output's duty error grows to 37 ps (47 ps with the
lane's slower strobe edges). Every carry into
code4 (15 to 16, 31 to 32 and so on) steps back 4 to 9 ps, because the small
bits' units add about 14 % more delay each than code4's. At ff the step size
also wanders between 1 and 10.5 ps above code 144.

## Logic

The word-side logic (`rtl/`, top `wendqs_logic`) is described in
`doc/logic.md`, with its pins. Its control runs on the 125 MHz word clock
`cw`; the pattern generator and the TX gearbox on `clk250` (c4); the checkers,
framing, the RX gearbox and `rx_word` with `rx_valid` on `ck250`. The
registers are 16 bits on a synchronous port in `cw`, registered both ways: a
write presented at one rising edge of `cw` lands at the next, and `reg_rdata`
holds the register at an address two edges after the edge that takes the
address. Unlisted addresses read 0.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | ID | R | 0x57D0 | identifier |
| 0x01 | CTRL | RW | 0x0004 | bit 0 trains again, bit 1 runs framing alone (both read 0, and in run both drain the words in flight first), bit 2 `en_b` (reaches the pin at the next training point's code change or in the reset step of bit 0, never at the write), bit 3 DL and VREF drive the pins in run, bits 6:4 what is sent in run (0 word side, 1 PRBS7, 2 PRBS15, 3 1010, 4 0101, 5 framing word) |
| 0x02 | STATUS | R | 0 | status code 2:0, done 3, training step 8:4, sequencer state 11:9 |
| 0x03 | DL | RW | 0 | delay code on `dl` |
| 0x04 | VREF | RW | 0x1010 | taps on `s0c` (4:0) and `s1c` (12:8) |
| 0x05, 0x06 | ERR0, ERR1 | R | 0 | PRBS7 errors of S0 and S1 at the last training point |
| 0x07, 0x08 | ONES0, ONES1 | R | 0 | ones of S0 and S1 at the last training point |
| 0x09 | FRAME | R | 0 | slip 3:0, locked 4, longest run of framing words 15:8 |
| 0x0A | EYE | R | 0 | first (7:0) and last (15:8) code of the eye run |
| 0x0B | EDGE | R | 0 | common edges found again in step 5 |
| 0x0C, 0x0D | EDGE0, EDGE1 | R | 0 | the same for S0 and S1 alone |
| 0x0E | TRIM_CODE | R | 0 | delay code at which S0 (7:0) and S1 (15:8) were trimmed |
| 0x0F | CROSS_N | R | 0 | crossings of S0 (3:0) and S1 (7:4), crossing pitch in codes (15:8) |
| 0x10 | TIME | R | 0 | `cw` cycles (8 ns) from reset release (or the last command) to run |
| 0x11, 0x12 | FINAL0, FINAL1 | R | 0 | PRBS7 errors of S0 and S1 at the trained codes |
| 0x18 | WAIT | RW | 0x0810 | bias wait (7:0) and ladder settle (15:8), `cw` cycles |
| 0x19 | SETTLE | RW | 0x100A | settle of each point (7:0), from the codes' change to the count's release one cycle before its end, at least 10 (a smaller value is taken as 10), and its answer's time-out margin (15:8), `cw` cycles |
| 0x1A | WINDOW | RW | 0x1004 | counting window of a crossing point (7:0) and a PRBS7 point (15:8), `ck250` cycles |
| 0x1B | WINDOW2 | RW | 0x1803 | trim window, log2 of `ck250` cycles (2:0), and the framing window (15:8) |
| 0x1C | CLOCK_TO | RW | 0x0020 | time-out of step 1, `cw` cycles |
| 0x20..0x27 | CROSS0 | R | 0 | crossing codes of S0 |
| 0x28..0x2F | CROSS1 | R | 0 | crossing codes of S1 |

| status | name | meaning |
|---|---|---|
| 0 | BUSY | training has not ended |
| 1 | TRAINED | every step passed; the lane runs on the trained codes |
| 2 | NO_CLOCK | `ck250` did not toggle within CLOCK_TO, or a point's answer timed out |
| 3 | NO_EYE | no run clean for both samplers between two crossings, between half a UI and a UI long; where no sampler crosses twice, none beyond the crossings at either end of the range at least half the UI that they leave |
| 4 | NO_TRIM | 1010 or 0101 never flipped across the 32 taps at the codes beside either crossing |
| 5 | NO_LOCK | no slip gave 8 framing words in a row |

### Training

After reset the sequencer enables the strobe receiver (128 ns of bias wait),
releases the deserialiser and lets both taps settle at mid-ladder (64 ns).
Training then runs six steps: the clock check, the crossings of each sampler
with 1010 at every code, the eye found by PRBS7 between crossings (or, at a
strobe phase where the line's range holds no two crossings of a sampler,
between a crossing and an end of the range), the trim of each sampler's tap at
its own crossing (1010 then 0101), the edges found again with the trimmed
taps, and framing on 16'h00FF. Every point holds the `ck250` counters in reset
across its code change, and `en_b` changes only there and in the sequencer's
reset step. Every decision that a count uses, the PRBS7 history included, is
sampled at least 64 ns (the delay line's settle, and the ladder's where both
taps step; a tap stepped alone settles more slowly, see Reference ladder
settling) after a lane setting changes at the lane, where the settings take
the 8 ns that the flow allows them from `cw`'s edge, and no setting changes
during a count. The logic bench checks both in every case (least settle 70.05
ns on commit 7138644). Every wait on `ck250` has a time-out. A request left
open when the strobe stopped is answered and dropped before the next point, so
a training after the strobe comes back trains as usual. `doc/logic.md` gives
each step.

Training on the model's bit-level lane, RTL in Icarus (the `blocks` bench in
the CI run of commit 482b7cc, delay line extracted, control on `cw`, settle to
the oldest decision that a count uses):

| corner | route | delay code | vref codes S0 / S1 | training time (us) |
|---|---|---|---|---|
| tt | long | 145 | 13 / 12 | 75.7 |
| tt | short | 143 | 15 / 14 | 75.0 |
| ss | long | 72 | 10 / 11 | 77.4 |
| ss | short | 71 | 13 / 13 | 77.0 |
| ff | long | 194 | 18 / 18 | 76.4 |
| ff | short | 192 | 19 / 19 | 76.4 |

The same codes came out of the CI run's `lane` bench. The CI run of commit
58ab307, with the settle of 8 cycles, found the same delay codes within one
code and vref codes within one tap, in 69.7 to 85.3 us. The stretch limit is 100 us on the long route. The logic bench gives 70.1 to 89.8 us on its ss-,
tt- and ff-like maps and 75.3 to 111.5 us on its maps of short range, whose
eye is scanned over most of the range (commit 60d4760). In the full sweep (`make
logic-sweep` on commit 60d4760, recorded in `doc/logic.md`) all 700 phases
of the seven maps train, in 67.8 to 127.3 us, and nine are centred 1.5 or 2
codes from the reference's centre. Twenty-nine take longer than 100 us, 28
of them on the short route, where trims fail at one code or more before one
holds and, on the maps of short range, the eye is scanned over most of the
range; the long route's longest is 112.9 us.

## Timing budget (model)

The margin is the lesser of setup and hold over both samplers at the trained
codes, each less random jitter (2 ps rms at Q = 7.03 for an estimated BER of
1e-12), half the duty error (the larger of 15 ps and the measured one), half
the aperture, one delay step (the largest) and the strobe's crosstalk jitter
(below). These are estimates from the model with those assumptions. The
sampler noise in the voltage margin is the one that the `blocks` bench
measures at the corner (see Sampler input noise). No supply noise is
counted. Long route, `blocks` bench in the CI run of cc7dfe5 (schematic,
delay line extracted):

| figure | tt | ss | ff |
|---|---|---|---|
| eye width at S0's threshold, peak distortion (ps) | 479.4 | 470.6 | 485.7 |
| eye height, peak distortion (mV) | 1477 | 1385 | 1563 |
| crosstalk at its worst phase, peak (mV) | 167 | 164 | 170 |
| random jitter, both edges at Q 7.03 (ps) | 28.1 | 28.1 | 28.1 |
| duty error taken (ps; the larger of 15 and the measured one over all codes) | 25.9 | 43.6 | 18.1 |
| sampler aperture (ps) | 23.4 | 35.4 | 16.4 |
| delay step, largest (ps) | 7.3 | 7.0 | 9.0 |
| strobe crosstalk jitter, each side (ps) | 20.2 | 26.6 | 14.6 |
| sampler input noise (mV rms) | 0.314 | 0.350 | 0.288 |
| S0 setup / hold margin (ps) | 169.4 / 177.6 | 145.3 / 151.0 | 222.3 / 153.6 |
| S1 setup / hold margin (ps) | 165.9 / 182.6 | 148.6 / 147.8 | 213.8 / 162.1 |
| margin, long route (UI; limit 0.15) | 0.332 | 0.291 | 0.307 |
| margin, short route (UI; limit 0.25) | 0.363 | 0.327 | 0.339 |
| voltage margin at the instants (mV) | 700 | 626 | 718 |

The duty error taken is the largest deviation of S1's instant from half a
strobe period after S0's over all 256 codes of the end-to-end map, or 15 ps
where that is larger. The margin scan at ss
(`doc/plots/margin_scan_ss.png`) comes from the same run.

The strobe's four neighbours (two beside each strobe route) move the strobe
receiver's output `ck`, and both samplers' clocks follow it. The `blocks`
bench runs each neighbour edge alone, lined up on the strobe's TX pad as in
the lane, and measures how far it moves `ck` against a quiet run (strobe
runs, `benches/strobe_edges.sp`). With every neighbour at its worst bits,
`ck`'s rising edges spread by the peak-to-peak figure below, and the budget
takes half of it from each side of the eye, because the training centres
the edges' mean. The same spread read at the pads' differential crossing is
2.6 to 8.6 times smaller: the receiver is still switching when the
neighbours' pulses peak, about 40 ps after the pads cross
(`doc/notes/strobe_crosstalk_term.md`). The term is taken with the
neighbours lined up on the strobe's TX pads, as the lane places them. It
leaves out the delay line after `ck`, which carries the shifts on about 10 %
larger at tt, and a slightly earlier phase of the neighbours (10 to 20 ps)
spreads `ck` by 7 % more at tt. Both together would make the term at tt
about 23.5 ps a side (short strobe runs, outside the bench).

| strobe crosstalk (same run) | tt | ss | ff |
|---|---|---|---|
| largest shift of `ck` by one neighbour edge, long route (ps) | 5.4 | 7.1 | 4.3 |
| worst spread of `ck`'s edges, long / short route, peak to peak (ps) | 40.3 / 21.1 | 53.2 / 25.8 | 29.2 / 17.7 |
| taken from each side, long / short route (ps) | 20.2 / 10.6 | 26.6 / 12.9 | 14.6 / 8.9 |
| the same spread at the pads' crossing, long / short route (ps) | 9.2 / 8.0 | 6.2 / 7.8 | 11.0 / 9.9 |
| margin without the term, long / short route (UI) | 0.372 / 0.384 | 0.344 / 0.353 | 0.336 / 0.356 |

## Drift after training

The strobe path carries 2.3 to 4.8 ns of delay line that the data path does
not. Its delay falls as the supply rises, and the constant-gm bias keeps it
nearly flat with temperature at ss. The `blocks` bench measures it at the
long route's trained code, and the drift that spends the whole long-route
margin follows from it (CI run of cc7dfe5, with the strobe term):

| figure | tt | ss | ff |
|---|---|---|---|
| code | 145 | 72 | 195 |
| delay line, ps per 1 % of VDD | -48.6 | -58.0 | -44.8 |
| delay line, ps per 10 C | -26.9 | -6.9 | -56.0 |
| supply drift that spends the margin (%) | 3.4 | 2.5 | 3.4 |
| temperature drift that spends the margin (C) | 62 | 212 | 27 |

Retrain (CTRL bit 0) before the supply moves by that much. The extracted line
is slower than its schematic and moves more with supply, so the margin allows
only 2.5 % of supply drift at ss and 27 C of temperature drift at ff: a slice
whose supply or temperature can move after training must be retrained.

## Retraining

Each drift figure above spends the whole long-route margin alone. Where the
supply and the temperature drift at once, in the direction where their
delays add, the margin is spent after

interval = 1 / (rate_V / drift_V + rate_T / drift_T)

where drift_V and drift_T are the figures of the table and rate_V and rate_T
the drift rates. The rates assumed here are 15 mV/s of supply (0.83 % of
1.8 V a second) and 1 C/s. They are the example rates that DDR3 SDRAM data
sheets give in their ZQ calibration section for the interval between
calibrations, which adds sensitivity times rate in the same way. With your own
rates, run `python -m wendqs.retrain tt=3.41,61.7 ss=2.51,211.5 ff=3.43,27.5
--mv-per-s RATE --c-per-s RATE`.

| figure | tt | ss | ff |
|---|---|---|---|
| supply drift that spends the margin (%) | 3.41 | 2.51 | 3.43 |
| temperature drift that spends the margin (C) | 61.7 | 211.5 | 27.5 |
| longest interval between trainings (s) | 3.84 | 2.96 | 3.58 |

The drift figures and the intervals are those that the `blocks` bench
printed in the CI run of cc7dfe5 (`retrain_interval_s`, from the transistor
runs of the extracted delay line at the trained code and the model's
margin). Retrain at least every 2.9 s (ss). The supply's drift spends most
of the margin at every corner, from 87 % at ff to 99 % at ss. The interval
spends the whole margin. To keep the long route's limit of 0.15 UI, multiply
it by the part of the margin above the limit, (0.291 - 0.15) / 0.291 at ss,
which gives 1.4 s.

A retraining on the logic bench (RTL in Icarus on the behavioural lane,
commit cbea3a2) held `tx_ready` low for 73.1 us undisturbed and 70.7 us after
a drift of +116 ps of the strobe path. That is the window: the drain of the
words in flight (256 ns), the bias and ladder waits (192 ns) and the
training. No word is lost. Every word taken before the start and after the
training reached `rx_word` equal and in order, and the slice takes no word
inside the window. `rx_valid` also marks words that were never taken at its
two ends: about 20 words of zeros sent in the drain after the last word, and
about 7 words of the training's last PRBS7 point ahead of the first word
after it. `doc/logic.md` (Retraining) gives the sequence.

## Energy by supply (schematic)

One DQ with one eighth of what the slice's 8 DQ share (the strobe pair, its
receiver and delay line, the TX clocks), long route, PRBS7, from the `lane`
bench in the CI run of 2026-12-20 (delay line extracted):

| supply | tt | ss | ff |
|---|---|---|---|
| DQ drivers and pad (VDD_DQ) | 1.90 | 1.75 | 2.05 |
| strobe drivers and pads, shared (VDD_DQS) | 0.82 | 0.76 | 0.89 |
| strobe receiver and delay line, shared (VDD_STB) | 0.77 | 0.66 | 0.86 |
| samplers, vref and deserialiser (VDD_RX) | 0.62 | 0.55 | 0.70 |
| serialiser (VDD_SER) | 0.30 | 0.28 | 0.32 |
| TX clocks, shared (VDD_CLK) | 0.06 | 0.06 | 0.07 |
| total (pJ/bit) | 4.48 | 4.06 | 4.89 |

The target is 2.5 pJ/bit, unmet (goal `spec.energy`, pending). On the short
route at ss (segment A alone) the total is 3.09 pJ/bit.

## Neighbours, strobe and pads in the lane (schematic)

Each route of the lane couples to two neighbours, bench sources with 35 ohm
and 50 ps edges. The lane places their source edges so that every
neighbour's TX pad crosses together with the victim's own TX pad at every
corner. The blocks bench's edge run of the long route gives the victim's
delay from its launch to its TX pad and the neighbour's delay from its source
to its own pad, and the neighbours switch at the difference (modulo one UI)
after each grid point. The strobe pair leaves through replicas of the data's
final mux and driver, so the strobe routes' neighbours take the same phase.
Earlier runs placed every neighbour 0.45 ns after each grid point, which
lined up with the victim only at tt (`doc/notes/lane_neighbour_phase.md`).
The model's agreement eye puts its crosstalk at the same phase.

The figures below come from the `lane` bench on commit 7053429
(`signoff sim signoff/wendqs.toml lane --corner C`, schematic with the delay
line extracted), called "aligned". The "old phase" figures come from the
CI run of 067ad0f, fresh clone, 2026-12-21, whose `lane.dat` files were
measured again with the same measurements (`python -m wendqs.lane --corner C
--remeasure FILE`).

| figure | tt | ss | ff |
|---|---|---|---|
| victim's launch to its TX pad crossing (ps) | 463.5 | 592.2 | 356.1 |
| neighbour's source to its TX pad crossing (ps) | 19.2 | 19.2 | 19.2 |
| neighbours' source edges after each grid point (ps) | 444.3 | 73.1 | 336.9 |
| neighbour less victim at the TX pads, DQ route (ps) | -1.6 | -1.8 | -1.7 |
| neighbour less victim at the TX pads, DQS_t route (ps) | -1.6 | -1.5 | -1.7 |

The lane's rows hold at both phases:

| figure | tt old / aligned | ss old / aligned | ff old / aligned |
|---|---|---|---|
| PRBS7 bits compared, errors | 143, 0 / 143, 0 | 142, 0 / 142, 0 | 142, 0 / 142, 0 |
| eye width at the sampler input (UI) | 0.984 / 0.980 | 0.968 / 0.979 | 0.990 / 0.979 |
| eye height (mV) | 1749 / 1750 | 1675 / 1666 | 1867 / 1865 |
| centring error (ps) | 11.7 / 12.2 | 6.4 / 7.1 | 30.4 / 30.0 |
| model against lane, width (%) | 0.12 / 1.60 | 0.71 / 1.72 | 0.45 / 1.52 |
| model against lane, height (%) | 2.7 / 2.6 | 1.9 / 2.5 | 1.1 / 1.0 |

The old phase's model figures carried a second error: the model placed its
crosstalk records one TX pad delay later than the lane's neighbours, which
happened to match the lane's eye width more closely. With the records where
the lane has them, the model's waveform follows the lane's sampler input
with 18.8 mV rms of difference in the aligned run at tt, against 39.0 mV with
the records one TX pad delay late.

### Strobe edge wander

The lane prints the wander of the strobe's rising edges at `ck` (the strobe
receiver's output) and at `cks` (the delay line's output, S0's clock) over
the PRBS window. It is the spread of the edge times about a straight line
fitted to them, so a constant frequency error does not count. Measured the
same way, the bench clock (`ck_p`) wanders by at most 0.03 ps in the aligned
runs, and the devices are noiseless, so the wander is the neighbours'
crosstalk on the strobe routes carried through the strobe path.

| wander, peak to peak / rms (ps) | tt | ss | ff |
|---|---|---|---|
| `ck`, old phase | 33.4 / 6.5 | 24.1 / 4.5 | 1.7 / 0.4 |
| `ck`, aligned | 35.1 / 6.8 | 45.9 / 9.0 | 24.4 / 4.7 |
| `cks`, old phase | 39.0 / 7.5 | 22.8 / 4.8 | 2.8 / 0.5 |
| `cks`, aligned | 40.8 / 7.8 | 47.8 / 9.8 | 27.1 / 5.6 |

At the old phase the neighbours switched away from the strobe's edges at ss
and ff, and their crosstalk landed where the strobe was already settled.
Aligned, it lands on the strobe's own edges and moves them, so the wander
at `cks` doubles at ss and grows tenfold at ff.

The lane prints the model's prediction beside the measured wander
(`cks_wander_pred_pp_ps`, `cks_wander_pred_rms_ps`). It adds up the shifts of
`ck` that the strobe runs measured for each neighbour edge, over the lane's
own neighbour bits in the same window, and passes them through the delay
line unchanged. From the CI run of cc7dfe5 (schematic, delay line
extracted, neighbours aligned):

| wander, peak to peak / rms (ps) | tt | ss | ff |
|---|---|---|---|
| `ck`, lane | 35.1 / 6.8 | 45.9 / 9.0 | 24.4 / 4.7 |
| `cks`, lane | 40.8 / 7.8 | 47.8 / 9.8 | 27.1 / 5.6 |
| `cks`, model | 35.3 / 6.9 | 46.0 / 9.2 | 25.3 / 5.0 |

At tt the model follows `ck` within 1 % peak to peak and 2 % rms (35.3 / 6.9
against 35.1 / 6.8) and falls short at `cks` by 5.5 ps peak to peak (13 %)
and 0.9 ps rms (12 %), which is the delay line's own share: a short run of
the extracted line at code 145 carried each shift of `ck` on 1.10 times
larger, less 0.13 times the shift of the edge before. Taken by hand, that
gives 37.5 / 7.6 ps. At ss and ff the model falls short at `cks` by 4 % and
7 % peak to peak. The budget's term (see "Timing budget (model)") is half
the worst spread at `ck`, 40.3 ps peak to peak at tt, and the lane's wander
at `cks` already reaches 40.8 ps, so the term is optimistic by about the
delay line's 10 % (pending row `strobe_crosstalk`).

### Pad voltages against the kit's rating

These devices connect to each pad (`spice/tx.sp`, `spice/rx.sp` and the leaf
netlists):

| pad (node) | supply | devices |
|---|---|---|
| TX `dq`, `dqs_t`, `dqs_c` (`dq_tx`, `dqs_t_tx`, `dqs_c_tx`) | VDD_DQ, VDD_DQS | pad_esd's clamps (nfet_01v8 and pfet_01v8 drains), and through the strap the output pair of both driver segments (pfet_01v8 96/0.15 and nfet_01v8 30/0.15 drains) |
| RX `dq` (`dq_in`) | VDD_RX | pad_esd's clamps, the gates of both samplers' input devices (nfet_01v8_lvt 20/0.15) |
| RX `dqs_t`, `dqs_c` (`st_in`, `sc_in`) | VDD_STB | pad_esd's clamps, the strobe receiver's input gates (pfet_01v8 4.5/0.15, nfet_01v8 1/0.15) |

The kit's documentation rates these devices by the range over which their
SPICE models are valid (SkyWater SKY130 PDK documentation, Device Details,
sections "1.8V NMOS FET", "1.8V low-VT NMOS FET" and "1.8V PMOS FET",
Operating Voltages where SPICE models are valid). For the NMOS devices V_DS
and V_GS run from 0 to 1.95 V and V_BS from +0.3 to -1.95 V. For the PMOS
devices V_DS and V_GS run from 0 to -1.95 V and V_BS from -0.1 to +1.95 V.
Every pad carries an NMOS clamp with its source at ground and a PMOS clamp
with its source at the pad's supply, so a pad keeps every device in range
while it stays above the larger of -0.3 V (the NMOS clamp's drain junction)
and VDD - 1.95 V (the PMOS devices' V_DS, and V_GS of the strobe receiver's
PMOS), and below the smaller of 1.95 V (the NMOS devices' V_DS and V_GS) and
VDD + 0.1 V (the PMOS clamp's drain junction). That window is -0.15 to 1.90
V at tt, -0.24 to 1.81 V at ss and -0.06 to 1.95 V at ff. The samplers'
input gates also see a negative V_GS whenever `dq_in` dips below ground,
outside the documented range by the dip.

The lane prints the lowest and highest voltage at each pad from the TX's
reset release to the end of its run (about 92 ns of preamble and PRBS7).
Figures outside the window are in bold. The old phase's deck did not save
the strobe's TX pads.

| lowest / highest (V) | tt aligned | tt old | ss aligned | ss old | ff aligned | ff old |
|---|---|---|---|---|---|---|
| `dq_tx` | -0.06 / 1.87 | -0.06 / 1.87 | -0.05 / 1.77 | -0.11 / 1.81 | **-0.07 / 1.96** | **-0.07 / 1.96** |
| `dqs_t_tx` | -0.06 / 1.86 | | -0.05 / 1.76 | | **-0.07 / 1.96** | |
| `dqs_c_tx` | -0.06 / 1.86 | | -0.05 / 1.76 | | **-0.07 / 1.96** | |
| `dq_in` | -0.11 / 1.88 | -0.12 / 1.88 | -0.08 / 1.80 | -0.15 / **1.85** | **-0.22 / 2.00** | **-0.17 / 2.02** |
| `st_in` | **-0.18 / 1.91** | **-0.19 / 1.92** | -0.08 / 1.76 | **-0.27 / 1.93** | **-0.30 / 2.09** | **-0.22 / 2.09** |
| `sc_in` | **-0.19 / 1.91** | **-0.20 / 1.92** | -0.08 / 1.76 | **-0.27 / 1.93** | **-0.31 / 2.09** | **-0.22 / 2.10** |

The receive pads exceed the rating at every corner at one phase or the
other, and most at ff. There, with the neighbours aligned, the strobe's
receive pads reach 0.25 V below the window's floor and 0.14 V above its top
(-0.31 and 2.09 V), and DQ's receive pad 0.16 V below and 0.05 V above. At
the old phase the strobe's receive pads at ss go 0.03 V below and 0.12 V
above the window (-0.27 and 1.93 V), and DQ's 0.04 V above. The TX pads
exceed it only at ff, by at most 12 mV. This means three things. The clamps'
junctions are forward biased beyond the models' range (up to 0.31 V for the
NMOS clamp and 0.20 V for the PMOS), so the simulated pad waveforms there are
extrapolated. At ff the strobe receiver's input PMOS sees up to 2.20 V from
gate to source, its NMOS 2.09 V and the samplers' input devices 2.00 V,
beyond the 1.95 V of the range, and the kit's documents found here give no
lifetime figure for that. And the figures depend on where the neighbours
switch, so no single bench phase bounds them. The receive pads are the
unterminated ends of the routes, and the overshoot grows with the fast
corner's edges. Until it is reduced (`doc/notes/pad_overshoot.md`), the
receive pads are outside the kit's rating at tt and ff, and at ss with
neighbours at the old phase.

The CI run of commit 482b7cc carries the settle of revision T as well, and
its logic found vref codes 13 / 12 at tt, 10 / 11 at ss and delay code 194 at
ff. With the neighbours aligned it gave the same alignment within 0.1 ps,
wander at `cks` of 40.8 / 47.8 / 26.6 ps peak to peak (7.8 / 9.8 / 5.6 ps
rms) at tt / ss / ff, and every pad's extremes within 10 mV of the aligned
figures above.

## Short route on transistors

`make lane-short` runs the whole transistor lane on the short route with
segment A alone, at ss, on the codes that the logic found on the model. The
last run (`python -m wendqs.lane --corner ss --route short`, schematic) gave
142 PRBS7 bits with no error, an eye of 0.979 UI and 1669 mV at the sampler
input, a centring error of 22.4 ps (model 16.7 ps), and model agreement of
0.03 % on width and 1.9 % on height.

## Crossed corners

`make crossed` runs each leaf block's shortest bench at ss_cold (ss, 1.71 V,
-40 C, rc high), ff_hot_low (ff, 1.71 V, 125 C, rc low), ss_rclow (ss,
1.71 V, 125 C, rc low) and ff_rchigh (ff, 1.89 V, -40 C, rc high), on the
schematic. Its tables are in `doc/crossed.md`; its delay-line figures are
the first design's, because it ran before the second design and has not run
on it since. The vref tap tree stopped conducting at ss_cold and the strobe
receiver's duty error reached 5.5 ps there, and both were mended. They are
held at ss_cold by `signoff/crossed.toml`. These remain:

| block | corners | failure | row |
|---|---|---|---|
| delay_line | ss_cold | the strobe dies in the line from code 123 (second design, extracted, `make strobe-ranges`; from code 38 in the first design's `make crossed` run); the training's crossing scan reaches that code, `ck250` stops and the training ends NO_CLOCK (read from the RTL, not run), so the slice cannot be trained there and PRBS7 is unmet | `delay_line_crossed`, `prbs_cold` |
| delay_line | ff_rchigh | first design: the strobe pulse dies in the line from code 101 (`make crossed`); the second design was run there only at codes 0 and 255 (scratch runs of the lane's netlist), which pass the strobe, with a duty error of -36 ps at code 255 | `delay_line_crossed` |
| delay_line | ff_hot_low, ss_rclow | first design: range 1.72 and 1.85 UI against 2.0 UI; the second design's range at ff, 1.71 V, 125 C is 1.46 UI (below) | `delay_line_crossed` |
| delay_line | ff_hot_low, ss_rclow | first design: a step of -0.8 ps, duty error 8.1 and 5.7 ps | goals `spec.dl_min_step`, `spec.dl_duty` |
| sampler | ss_cold, ss_rclow | aperture 38.6 and 35.4 ps against 25 ps | goal `spec.aperture` |

### The delay line's range and the training

`make strobe-ranges` runs the extracted delay line alone at codes 0 and 255
(the dl bench's clean strobe and loads) at every crossing of 1.71 and 1.89 V
with -40 and 125 C, for tt, ss and ff with their own resistors and
capacitors. Where code 255 gives no output edge, it bisects for the first
code at which the strobe dies in the line. On the netlists of commit 52efd62:

| process | 1.71 V, -40 C | 1.71 V, 125 C | 1.89 V, -40 C | 1.89 V, 125 C |
|---|---|---|---|---|
| tt | dies from code 174 | 1.93 UI | 2.95 UI | 1.77 UI |
| ss | dies from code 123 | 2.42 UI | dies from code 141 | 2.26 UI |
| ff | 2.31 UI | 1.46 UI | 2.05 UI | 1.31 UI |

Where the range is under 2 UI, some strobe phases leave each sampler one
crossing in the range, and the training then takes its eye between that
crossing and an end of the range (Training). `make strobe-maps` runs the
blocks bench's long-route runs at ff and at ff with 125 C and 1.89 or
1.71 V, writes the measured maps that the logic bench uses, and trains the
RTL of commit 60d4760 on the model's tables of each run:

| condition | range on the map (UI) | S0's code-0 phase (ps) | training | delay code | training time (us) |
|---|---|---|---|---|---|
| ff, 1.89 V, -40 C | 2.04 | 18.2 | TRAINED | 195 | 76.4 |
| ff, 1.89 V, 125 C | 1.31 | 50.6 | TRAINED | 90 | 105.6 |
| ff, 1.71 V, 125 C | 1.47 | 399.9 | TRAINED | 124 | 106.6 |

At ff, 1.89 V, 125 C the lane's own phase falls in the band where neither
sampler crosses twice, and the RTL of commit 52efd62 ended there in NO_EYE
(`doc/notes/logic_short_range_no_eye.md`). `make lane-hot` on commit 60d4760
ran the transistor lane there (long route, delay line extracted) on the code
90 and taps 13 / 12 that the RTL found on the model: 143 PRBS7 bits and 20
words with no error, an eye of 0.977 UI and 1845 mV at the sampler input, a
centring error of 22.0 ps (27.0 ps predicted) and a model margin of
0.328 UI, in 1,373 CPU s. The code samples late of the
eye's centre because the eye's early side lies below code 0's instant.

At -40 C with tt at 1.71 V and ss at either supply the strobe dies in the
line at the upper codes. The training's crossing scan reaches them, `ck250`
stops, and the training cannot end TRAINED, so PRBS7 on the long route is
unmet there (`signoff/pending`, `prbs_cold`; read from the RTL, not run).

## Samplers at the SF and FS corners (schematic)

`make sampler-corners` runs the samplers at the kit's sf and fs model
corners, each at the slow corner's supply and temperature (1.71 V, 125 C,
"hot") and at the fast one's (1.89 V, -40 C, "cold"), with typical resistors
and capacitors. At each point it runs the `blocks` bench's sampler decks on
matched devices (aperture, systematic offset and input noise) and the
`sampler` bench's trim on five fixed-seed mismatch samples, two ngspice runs
at once. Its strobe search reaches 30 ps either side of the deck's delays,
against 8 ps in CI. `make sampler-corners` at commit 11c2a23 (schematic
samplers, 1,737 CPU s, 934 s of wall) gave:

| point | aperture (ps) | its 50 % point (ps) | offset S0 / S1 (mV) | noise (mV rms) |
|---|---|---|---|---|
| sf, hot | 22.3 | 21.4 | 12.97 / 12.59 | 0.391 |
| sf, cold | 16.4 | 14.8 | 18.04 / 17.67 | 0.284 |
| fs, hot | **36.3** | 35.2 | 4.79 / 4.38 | 0.337 |
| fs, cold | **26.6** | 24.9 | 9.47 / 9.85 | 0.253 |
| tt (`blocks`, commit 3206343) | 23.4 | 23.0 | 11.94, mean | 0.314 |

| point | samples trimmed | trimmed codes S0 / S1 | own offsets (mV) | trimmed offset, worst (mV) | CPU s a sample |
|---|---|---|---|---|---|
| sf, hot | 5 of 5 | 9-11 / 9-11 | 5.8 to 17.5 / 3.8 to 11.5 | 77.6 | 36-42 |
| sf, cold | 5 of 5 | 10-12 / 9-12 | 8.0 to 20.5 / 6.8 to 14.4 | 82.3 | 102-145 |
| fs, hot | 5 of 5 | 10-11 / 12-16 | -0.6 to 10.0 / 0.9 to 7.0 | 68.1 | 20-23 |
| fs, cold | 5 of 5 | 10-11 / 10 | 2.3 to 12.2 / -0.6 to 8.0 | 76.7 | 40-50 |

Every sampler decides and every sample trims at the four points. The trim
leaves 47 to 83 mV, as it does at tt (56.9 to 72.5 mV, see Reference trim on
transistors), so the skewed corners add no failure of their own to the
trim's. The aperture at fs, hot (36.3 ps) is as long as at ss (35.4 ps) and
over the 25 ps target, as is fs, cold (26.6 ps). These belong to the
aperture goal's pending row.

These runs took the sampler bench's deck at the solver's relative tolerance
of 2e-3. The deck now runs at 1e-4, because at 2e-3 the trim's search turned
the solver's error into whole codes and one sample at tt did not trim
(`doc/notes/sampler_trim_seed12.md`). `make sampler-corners` has not been run
again at 1e-4, so the trim codes and offsets above may move by a code or two.

The first run, at commit dce5b1a, failed in three ways, each mended before the
run above:

- At sf, cold no sample trimmed. The sampler bench's operating point was
  false with device bypass on (`doc/notes/sampler_corners_false_op.md`).
  `benches/sampler.sp` now runs without bypass, and the `sampler_sf_cold`
  bench of `signoff/wendqs.toml` holds the case in CI (row
  `sampler_sf_cold_trims`). At tt the change moved sample 13, the worst of
  the 20 in the run before it, from 86.04 to 86.10 mV (a standalone run on
  signoff's header for that sample), and added about 12 % to its CPU. At sf,
  hot and fs, cold, which trimmed in both runs, the same samples moved by up
  to 15 mV either way, a code or two of the trim. A single sample's trimmed
  offset is not resolved better than that.
- At fs, hot no sample trimmed. The samplers sample about 12 ps later there
  than at tt, so neither strobe met its data crossing inside the bench's 8 ps
  search, and the run now reaches 30 ps.
- At fs, cold the noise fit failed on S1's first pass, whose decisions
  turned within one level. Such a pass is now placed by the gap between its
  levels of all zeros and all ones.

## Reference trim on transistors (schematic)

Training step 4 trims each sampler's tap at its own crossing code. On
transistors the trim does not cancel the samplers' offsets. Two runs show
what it achieves.

The `sampler` bench runs the trim on both samplers, their tap trees and
decoupling, at tt over 20 fixed-seed mismatch samples. The samplers' own
offsets scatter with 4.8 mV rms about +7 mV. In the CI run of c346abc the
trim left the samplers' thresholds 66.5 to 86.0 mV below the crossing level
over the 20 samples. With the deck at the solver's relative tolerance of
1e-4 (`signoff sim signoff/wendqs.toml sampler --corner tt` on commit
d6ce660, 1,114 CPU s for the 20 samples) it leaves 56.9 to 72.5 mV, against
the 15 mV stretch limit (pending row `sampler_offset_trim`). At 2e-3 the
search turned the solver's error into whole codes, and in the CI run of
cc7dfe5 seed 12 did not trim (`doc/notes/sampler_trim_seed12.md`). That bench takes the crossing level as the mean of
the two patterns' inputs away from every strobe edge. The
sampler's decision instant moves with the reference level (49 ps at 750 mV,
17 ps at 1050 mV, rising data), so the mean of the two patterns does not
cancel the slew (`doc/notes/sampler_trim.md`).

The `lane` bench has matched, noiseless devices, so its trained taps show
the trim's own error. It prints each tap's voltage against the level where
the data's rising and falling edges cross at `dq_in` over the PRBS window
(`vref0_minus_crossing_mv`, `vref1_minus_crossing_mv`). Lane bench on commit
7053429, aligned neighbours:

| figure | tt | ss | ff |
|---|---|---|---|
| vref codes S0 / S1 | 12 / 13 | 10 / 10 | 18 / 18 |
| crossing level at `dq_in` (mV) | 877.6 | 806.9 | 1010.4 |
| S0's tap less the crossing level (mV) | -22.8 | -19.8 | -31.6 |
| S1's tap less the crossing level (mV) | -10.0 | -19.7 | -31.1 |

At the old neighbour phase (CI run of 067ad0f, fresh clone, 2026-12-21,
measured again from its waveforms) the taps sat -23.0 / -10.3, -17.2 / -17.1
and -33.4 / -33.0 mV from the crossing. In the CI run of commit 482b7cc,
whose logic found 13 / 12 at tt and 10 / 11 at ss, the taps sat -9.8 /
-22.9, -19.8 / -7.4 and -31.1 / -30.7 mV from crossing levels of 877.5,
806.9 and 1010.0 mV. Every tap sits below the crossing level. Note that the
crossing itself sits 48 mV below mid-supply at ss, so the ss taps are about
68 mV below VDD/2 but 7 to 20 mV below the crossing. In short, the trim puts
a matched sampler's tap 7 to 33 mV below the crossing level and a mismatched
one 56.9 to 72.5 mV below it. It stays as built until a transistor case shows
a method that holds.

## Sampler input noise (schematic)

The samplers' input-referred noise is a measured figure. The `sampler` bench
prints it at tt as `noise_mv_rms`, the larger of S0 and S1, on the first
mismatch sample of its draw. The `blocks` bench measures it again at its own
corner on matched devices and hands it to the model, which takes it for every
margin and the bit-level lane's tables. Both benches run the same code
(`wendqs/sampler_noise.py`).

ngspice simulates no device noise in a transient, so the measurement joins a
small-signal noise run to a transient in three steps:

1. The sampler's input pair and tail switch are copied from its netlist and
   frozen at the start of an evaluation (clock high, both gates at
   mid-supply, both drains at the supply). A `.noise` run of the differential
   drain current gives their input-referred density, and its median from 1 to
   10 GHz is taken as white. The spectrum must be flat within 20 % there.
2. Both samplers decide once a cycle at 1 GHz on inputs from ideal sources,
   against an ideal reference at mid-supply, with the sampler bench's loads.
   Seeded Gaussian points of that density (rms = density / sqrt(2 x 2 ps),
   one every 2 ps, joined by straight lines, so every point is a breakpoint)
   are added to each input from 80 ps before to 220 ps after its clock's
   50 % crossing. A noiseless ramp from -40 to +50 mV in 1 mV steps first
   finds each sampler's threshold. A first noisy pass then places 104
   decisions on 13 levels within +-1.5 mV of it, and a second 176 decisions
   on 11 levels within +-2.5 sigma of the first pass's fit, each pass in a
   seeded random order. Where the first pass turns within a level or two,
   too sharp to fit, the second is centred on the gap between its levels of
   all zeros and of all ones, with a quarter of that gap as sigma.
3. A maximum-likelihood probit fit, P(1) = Phi((x - mean) / sigma), over the
   280 noisy decisions gives sigma and its standard error. The fit fails
   where the decisions fall as the input rises, never overlap, or leave the
   mean less than a sigma inside the levels.

The figure rests on these assumptions:

- Only the input pair and the tail switch make noise. The latch acts after
  the pair's gain, and the reference ladder, the pad and the data source are
  taken as noiseless.
- The density at the start of the evaluation holds through the decision. The
  pair's transconductance falls as its drains fall, so the late part of the
  integration is noisier than modelled and the figure may read low.
- Flicker noise is left out. Within one decision it acts as a slow offset,
  which the trim and the offset rows cover.
- Outside the window the input carries no noise. The sampler is in reset
  there. A run at tt with the window widened to 150 ps before and 400 ps
  after the edge (`input_noise` alone, commit 4f7a86e, 197 CPU s) gave 0.272
  and 0.294 mV for S0 and S1, against 0.314 and 0.251 mV, the same within the
  fit's scatter.

| run | corner | density (nV/rtHz) | S0 (mV rms) | S1 (mV rms) | `noise_mv_rms` | CPU s |
|---|---|---|---|---|---|---|
| `signoff sim signoff/wendqs.toml blocks --corner tt`, commit 3206343, matched devices | tt | 2.356 | 0.314 +- 0.035 | 0.251 +- 0.027 | 0.314 | 115 |
| `signoff sim signoff/wendqs.toml sampler --corner tt`, commit dce5b1a, sample 1 | tt | 2.345 | 0.301 +- 0.034 | 0.262 +- 0.030 | 0.301 | 114 |
| `sampler_noise.input_noise` alone, commit 2b752f0, matched devices | ss | 3.616 | 0.350 +- 0.037 | 0.341 +- 0.036 | 0.350 | 111 |
| `sampler_noise.input_noise` alone, commit 2b752f0, matched devices | ff | 1.737 | 0.288 +- 0.031 | 0.217 +- 0.024 | 0.288 | 108 |

The +- figures are the fit's standard errors. S0 and S1 are the same
circuit, so their difference is the fit's scatter, and the larger of the two
reads high by about half a standard error. The density at ss is half as large
again as at tt, but the slower integration there narrows the noise bandwidth,
so sigma rises by a tenth. The timing margins did not
move with the measured noise, because the noise enters only the voltage
margin and the bit-level lane's decisions. At tt the `blocks` run above gave
`margin_long_ui` 0.372 and `margin_short_ui` 0.384, with the same codes as
the CI run of 482b7cc (0.372 and 0.384 with 1 mV assumed). The long route's
voltage margin was 699.6 mV, against 695 mV in the Timing budget table.

## Liberty view

The lane is one macro, `wendqs_lane`, described for static timing in one
Liberty file a corner: `lib/wendqs_tt.lib`, `lib/wendqs_ss.lib` and
`lib/wendqs_ff.lib`. Each library holds exactly one operating condition, at
the corner's SPICE voltage and temperature (tt 1.80 V 27 C, ss 1.71 V 125 C,
ff 1.89 V -40 C), and it is the default. Times are in ns and capacitances in
fF. Slews are taken at 30 and 70 % of the supply and delays at 50 %.

The cell has every signal pin of `spice/tx.sp` and `spice/rx.sp`, 49 in all.
The TX and RX pads and the two resets would share names, so the macro gives
them their own: `dq_tx`, `dqs_t_tx`, `dqs_c_tx` and `rst` on the TX side,
`dq_rx`, `dqs_t_rx`, `dqs_c_rx` and `rst_rx` on the RX side, as the lane's
testbench names its nets. The netlist that the view describes is
`spice/wendqs_lane.sp`, a subcircuit with these pins around `tx` and `rx`, and
`lib/wendqs_lane.v` is its Verilog view for your netlists (one module, every
pin, supplies behind `USE_POWER_PINS`, no function). The Verilog view's
`specify` block gives each arc's delay as min:typ:max, the middle of the ff,
tt and ss tables. `tests/cases/liberty_lane_user.v` connects every port, and
a test links it in OpenSTA against each file with no warning.

The supplies are pg_pins, and every signal pin names the supply it sits on
(`related_power_pin`) and `VSS`:

| pg_pin | type | signal pins on it |
|---|---|---|
| `VDD_CLK` | primary_power | `ck_p`, `ck_n`, `rst`, `c4`, `cw` |
| `VDD_SER` | primary_power | `d0` to `d7` |
| `VDD_DQ` | primary_power | `en_b`, `dq_tx` |
| `VDD_DQS` | primary_power | `dqs_t_tx`, `dqs_c_tx` |
| `VDD_STB` | primary_power | `dqs_t_rx`, `dqs_c_rx`, `en_rx`, `dl0` to `dl7` |
| `VDD_RX` | primary_power | `dq_rx`, `rst_rx`, `s0c0` to `s1c4`, `q0` to `q7`, `ck250` |
| `VSS` | primary_ground | every pin |

`en_b` also enables the strobe drivers' segment B on `VDD_DQS`.

The area is an estimate, because only the delay line is drawn. It is the
drawn line's outline (287.2 x 93.1 um, 26,738 um2), plus the device area of
every other leaf divided by the fill that the drawn line reaches, plus the
vref ladder's poly resistors at a fill of 0.5. The drawn line's MOS and MIM
devices cover 0.186 of its outline, counting each MOS as W by L plus 0.29 um
of diffusion on each side. The other leaves hold 5,719 um2 of MOS and MIM
devices and 15,012 um2 of resistors, so the estimate is 87,485 um2. The
pads' bump landings are taken to sit over the circuits on their own shield,
so they add no area. `wendqs/liberty.py` computes the figure from the leaves' netlists and
writes how it was obtained as a comment in each file.

`make liberty` runs `wendqs/liberty.py`, which simulates the transistor
netlists in ngspice (decks in `benches/liberty/`) and writes
`build/liberty/wendqs_CORNER.lib` and `build/liberty/wendqs_lane.v`. The d
and clock arcs come from tx_clkgen and tx_ser, the q arcs from two samplers
and deser as the RX connects them, and the settings from the whole macro.
The run that made the files in `lib/` took 768 CPU seconds of ngspice with
the three corners side by side, 150 of them for the settings and about 30
for each q run, on a machine shared with other runs. The files in `lib/` must
equal the built ones, so copy them with `make liberty-commit` after any
change to the decks, the netlists or the generator.

signoff judges the view with `signoff run signoff/liberty.toml` (113 s of
wall and 295 CPU seconds in the fresh-clone CI run of bfd281d, beside the
other configurations). Its liberty check reads each
file with OpenSTA and Yosys with no warning and holds the pins, area,
conditions and `specify` delays to the Verilog view and the netlist. Its
logic and arcs checks cannot serve this macro, because `c4` and `ck250` are
driven inside it and no Liberty function gives its 32 inputs a state, so the
`settings` bench stands in for them (see below).

| pin | direction | timing group | table |
|---|---|---|---|
| `ck_p`, `ck_n` | input, clock | none | `capacitance`, `rise_capacitance`, `fall_capacitance` |
| `c4` | inout, clock | `related_pin : "ck_p"`, `timing_type : rising_edge` | `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` against load |
| `cw` | output, clock | as `c4` | as `c4` |
| `ck250` | inout, clock | none (no arc from `ck_p`) | |
| `d0` to `d7` | input | `related_pin : "c4"`, `timing_type : setup_rising`, and a second group with `hold_rising` | `rise_constraint (scalar)` and `fall_constraint (scalar)` |
| `q0` to `q7` | output | `related_pin : "ck250"`, `timing_type : falling_edge` | `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` against load |
| `rst`, `en_b`, `en_rx`, `rst_rx`, `dl0` to `dl7`, `s0c0` to `s0c4`, `s1c0` to `s1c4` | input | none: static levels | `capacitance`, `rise_capacitance`, `fall_capacitance` |
| `dq_tx`, `dqs_t_tx`, `dqs_c_tx`, `dq_rx`, `dqs_t_rx`, `dqs_c_rx` | inout, `is_analog : true` | none | |

Every delay and transition table uses the template `wendqs_load`, indexed by
`total_output_net_capacitance` at 2, 5, 15 and 40 fF. Each of `c4` and `cw` is
characterised with the other pin at 10 fF. `cw`'s divider is clocked from the
`c4` pin, so a load on `c4` heavier than 10 fF makes `cw` later than its
table. A constraint's `rise_constraint` holds the figure for a rising data
edge and `fall_constraint` the one for a falling edge. `c4` and `ck250` are
declared inout although the macro only drives them, because OpenSTA warns on a
timing group whose related pin is an output
(`doc/notes/liberty_output_related_pin.md`). Pins are single bits, so no bus
type is needed. The settings carry no timing group, because the logic changes
them only between training points (their bound is in the flow's constraints
below).

The setup and hold of each d pin are found by bisection, eight steps over
0.5 ns (about 2 ps), on tx_ser clocked by tx_clkgen, so c4 is the real clock.
The data sources have 100 ps ramps behind 1 kohm, and c4 and cw carry 10 fF.
A capture passes when its bit comes out right on q. The figure is the offset
between the 50 % points of c4 and of the data at the pins on the last passing
probe.

The q tables are measured on deser driven by two samplers, connected and
loaded as in `spice/rx.sp`, with 50 fF on ck250, and they are referred to
ck250 at that load. A lighter load on ck250 makes its edge come earlier, so
q appears later against it. deser's word latch takes the word's last bit
(q7) straight from S1 as S1 decides it, so q7 settles only after S1's
decision: q7 is the latest pin, and its arc depends on how fast S1 decides.
The samplers get PRBS7 at dq_in for about 30 words, and each table entry is
the pin's latest settled edge (its last crossing near a ck250 fall). Their
drive bounds the lane's at each corner (the lane runs of the CI run of
5b465d2, read from their waveforms): dq_in 250 mV either side of the taps,
half the least eye height that the specification allows at the sampler
input (the lane's eye there is 1666 to 1865 mV); cksb rising through a
150 ps ramp, slower than the lane's 35 to 54 ps from 30 to 70 %, so S1
decides later; cks through a 40 ps ramp, faster than the lane's, so ck250
falls earlier; and cksb's rise together with cks's fall (the lane's comes 3
to 7 ps ahead). Under that drive q7 rises up to 218.3, 270.4 and 178.5 ps
after ck250 falls at 40 fF (tt, ss, ff). The lane's own q7, at its 5 fF,
rose up to 59.1, 94.4 and 41.4 ps after it, against the view's 75.5, 106.8
and 48.2 ps at 5 fF. The view holds where the samplers decide on 250 mV or
more. At the data's crossing, where the training parks a sampler, S1
decides later (ck-to-q 378 ps at 1 mV at ss, leaf-block table), so q7 can
settle after the view's figure there; those decisions are the crossing's
random bits, which the training only counts.

q7 can cross twice in a word: as the word latch opens it passes S1's
earlier bit (the word's sixth) before the last one. Some q crosses up to
56.7, 69.4 and 49.0 ps before ck250 falls (tt, ss, ff, any load), earlier
than the tables' least entries, so each file gives that figure as the cell
attribute `q_earliest_delay` (declared with `define`). The flow takes the
earlier of it and the tables as q's least input delay.

signoff's row `q_view_margin` (`signoff/liberty.toml`, bench `q_stream`)
runs the same circuit at each corner with the lane's drive: rail to rail,
the taps 20 mV below VDD/2 as the lane's trained taps sit, cks and cksb
with about the lane's slews (80 and 110 ps ramps) and cksb 5 ps ahead, and
40 fF on every q. Every pin's latest edge must come no later than the view
at 40 fF, less 2 ps: q0 to q6 do not depend on the samplers' drive (their
bits are decided at least half a cycle before the word latch opens), so for
them the two runs measure the same edge. At ss and 40 fF the lane's latest
fall of any pin (232.6 ps) is 0.3 ps after the view's latest (232.3 ps, q6). In the fresh-clone CI run of bfd281d the least margin was -0.15, -0.20
and -0.17 ps (tt, ss, ff; q6 or q4 rising), and q7 rose up to 198.5, 246.6
and 163.2 ps against the view's 218.3, 270.4 and 178.5 ps.

| figure (ps) | tt | ss | ff |
|---|---|---|---|
| d setup, rising data (d0 to d7) | -16.8 to 50.6 | -8.3 to 65.1 | -17.1 to 24.9 |
| d setup, falling data | -23.4 to 132.4 | -34.5 to 152.6 | -13.0 to 113.8 |
| d hold, rising data | -27.7 to 22.3 | -48.7 to 16.9 | -20.4 to 21.5 |
| d hold, falling data | -131.0 to 26.3 | -150.8 to 42.2 | -111.3 to 17.0 |
| q rising from ck250 falling, 2 to 40 fF | -38.3 to 218.3 | -49.7 to 270.4 | -33.9 to 178.5 |
| q falling from ck250 falling, 2 to 40 fF | -14.2 to 161.1 | -5.1 to 232.3 | -26.4 to 108.9 |
| q's earliest crossing from ck250 falling (`q_earliest_delay`) | -56.7 | -69.4 | -49.0 |
| c4 rising / falling from ck_p rising, 2 fF | 379.4 / 417.9 | 479.8 / 535.6 | 301.7 / 332.8 |
| c4 rising / falling from ck_p rising, 40 fF | 435.2 / 458.3 | 543.3 / 589.9 | 349.7 / 364.9 |
| cw rising / falling from ck_p rising, 2 fF | 541.6 / 582.2 | 688.4 / 745.9 | 429.1 / 459.3 |
| cw rising / falling from ck_p rising, 40 fF | 617.3 / 636.7 | 774.3 / 819.8 | 496.7 / 502.1 |
| d capacitance (fF) | 1.55 to 3.95 | 1.56 to 4.21 | 1.57 to 3.79 |

| setting capacitance, rise and fall (fF) | tt | ss | ff |
|---|---|---|---|
| `rst` | 6.35 to 6.44 | 6.42 to 6.52 | 6.33 to 6.43 |
| `en_b` | 42.59 to 45.48 | 41.95 to 44.94 | 43.68 to 45.86 |
| `en_rx` | 8.34 to 8.63 | 8.30 to 8.52 | 8.59 to 8.75 |
| `rst_rx` | 5.57 to 5.65 | 5.31 to 5.43 | 5.35 to 5.81 |
| `dl0` to `dl7` | 16.54 to 17.08 | 16.39 to 16.85 | 16.81 to 17.05 |
| `s0c0` to `s1c4` | 53.73 to 271.51 | 57.22 to 281.22 | 54.18 to 280.08 |

d0 to d3 enter through tx_ser's transmission-gate latches and show the larger
capacitance, while d4 to d7 enter master-slave stages and show the larger
setup and hold spread. The hold of d0 to d3 against rising data depends on
the search range by about 15 ps at tt (`doc/notes/liberty_hold_search.md`).
The ck_p and ck_n capacitances are about 7.6 and 6.2 fF at every corner.

The settings' capacitance is measured on the whole macro
(`benches/liberty/settings.sp` on `spice/wendqs_lane.sp`, schematic leaves
with the extracted delay line) while the clocks and the strobe stand still.
Each setting in turn is driven from its own ideal source with 100 ps ramps,
rising at the start of a 2 ns slot and falling 1 ns later. The charge that
the source delivers from 0.1 ns before to 0.9 ns after an edge, divided by
the swing, is that edge's capacitance. The reference codes' bit 0 carries
the most (about 0.27 pF) and bit 4 the least (about 55 fF). signoff's
`settings` bench measures the same again with signoff's models and netlist,
and its row `setting_cap` holds every figure within 5 % of the file.

## Routed logic

The word-side logic (`wendqs_logic`) is placed and routed by the kit's
OpenROAD flow on sky130hd (`make flow`, the `flow` bench). The flow repairs
timing at two corners, slow (`sky130_fd_sc_hd__ss_100C_1v60`) and fast
(`sky130_fd_sc_hd__ff_n40C_1v95`), with a 5 % early and late derate, a
0.1 ns hold margin and a 0.05 ns setup margin. The kit has no 1.71 V library,
so the slow corner is taken at 1.60 V. Three clocks: `cw` at 8 ns and
`clk250` at 4 ns, synchronous (one divider chain; `cw` lags `clk250` by its
extra delay in the Liberty view), and `ck250` at 4 ns, with no fixed phase
to either.

The lane's pins are constrained from the Liberty view (`wendqs/flow.py`
writes `io.sdc` from `lib/wendqs_ss.lib` and `lib/wendqs_ff.lib`):

| port | constraint | from |
|---|---|---|
| `d[7:0]` | output delay 0.153 ns max, -0.042 ns min, against `clk250` (c4 at the macro, no tree) | largest setup and hold, ss |
| `q[7:0]` | input delay after `ck250` falls, 0.270 ns max, -0.069 ns min | latest q edge and earliest q crossing (`q_earliest_delay`), both ss |
| `cw` against `clk250` | source latency 0.127 ns min, 0.231 ns max | cw's rise less c4's from ck_p, ff and ss (each table taken with the other pin at 10 fF) |
| word side on `cw` (`tx_word`, `tx_ready`, `reg_*`, `done`, `status`) | 40 % of the 8 ns period in and out, from the tree's mean arrival | budget |
| `rx_word`, `rx_valid` | 40 % of the 4 ns period, from `ck250`'s tree's mean arrival | budget |
| lane settings (`en_b`, `en_rx`, `deser_rst`, `dl`, `s0c`, `s1c`) | at most 8 ns from `cw`'s edge at the port to the pin, no hold: static levels; every decision that a count uses is sampled at least 64 ns after a change at the lane, with these 8 ns included (logic bench) | settle |
| `rst_n` | false path (asynchronous assertion, `reset_sync` releases it) | |

Every path between `cw` and `ck250` passes the toggle handshake or
`reset_sync`. Each has a bound on its delay from the launching register's
clock pin, with both clock trees left out (`set_max_delay
-ignore_clock_latency`), and none has a hold check. Clock groups would
override these bounds, so the constraints have none, and a path between the
two clocks that no bound names stops the flow.

| crossing | bound | reason |
|---|---|---|
| answer bus (`err0`, `err1`, `ones0`, `ones1`, `frame_run`; 56 bits), `ck250` to `cw` | 8 ns | loaded at the edge that toggles `ack`, taken two `cw` edges after `sync2` first samples the toggle |
| `window`, `slip`, `cw` to `ck250` | 8 ns | changed while `hold` keeps the counters clear, used at least 20 ns later |
| `hold` into `reset_sync` | 4 ns | the codes change one `cw` cycle after `hold` rises, and the clear must reach every counter first |
| `req`, `run`, `ack` and the clock-presence toggle into `sync2` | 8 ns | the point's time-out allows one `cw` cycle each |

Routed result, with parasitics extracted from the routed layout (the `flow`
bench in the fresh-clone CI run of commit bfd281d, detailed routing on four
threads):

| figure | value | limit |
|---|---|---|
| routing and placement violations | 0 | 0 |
| worst setup slack, both corners (ns) | +0.331 | >= 0 |
| worst hold slack, both corners (ns) | +0.125 | >= 0 |
| standard cells | 11,686 | |
| die | 490 x 490 um | |

Worst setup slack of each group at the slow corner, from the flow's final
report: `ck250` +0.33 ns (between two of the checkers' registers, not from
q), `clk250` +0.94 ns, `cw` +1.05 ns, the bounded paths +3.15 ns (`hold`
into `reset_sync`), and reset recovery +1.80 ns. The worst hold slack is at
the fast corner.

The flow's crossing report (`6_crossings.rpt` and the finish log, written by
`flow/crossings.tcl` after the final report) gives the worst slack of each
crossing in the same run:

| crossing | slow (ns) | fast (ns) |
|---|---|---|
| answer bus | +6.23 | +7.47 |
| `window` | +5.02 | +7.09 |
| `slip` | +2.92 | +6.43 |
| `hold` into `reset_sync` | +2.81 | +3.57 |
| `req`, `run`, `ack`, toggle into `sync2` | +4.20 (`run`) | +6.83 (`run`) |
| `hold` to the last of 133 counters' clears, through `reset_sync` (at most 8 ns) | 3.27 ns | 1.03 ns |

The RTL with the retraining drain, with the pins 4 um clear of the core
(`CORE_MARGIN`, `doc/notes/flow_edge_strap_pins.md`), gave 0 violations,
+0.303 ns setup, +0.142 ns hold and 11,287 cells on a die of 497.56 um
square (`signoff sim signoff/wendqs.toml flow` on commit cbea3a2, 692 s of
wall and 1,941 CPU s on four threads). Its least crossing slack was
+3.06 ns (`slip`, slow), and `run`, now a register, had +6.58 ns. The CI
run's figures above were not repeated for it. The RTL that takes the eye at
an end of the range where no sampler crosses twice (the `flow` bench in the
fresh-clone CI run of commit 8922628) gave 0 violations, +0.278 ns setup,
+0.109 ns hold and 11,676 cells. The table above is the same RTL with the q
input delays of the corrected Liberty view (0.270 ns max and -0.069 ns min,
where they were 0.232 and -0.068 ns; `doc/notes/liberty_q_late_last_bit.md`).

The same constraints on the RTL before the drain state and the settle of
revision T (`signoff sim signoff/wendqs.toml flow` on commit dfa370d) gave
+0.184 ns setup, +0.139 ns hold and 11,080 cells. The CI run of commit 58ab307, with `ck250` in asynchronous clock groups and
so no bound on these paths, gave +0.213 ns setup, +0.107 ns hold and 11,088
cells. The run before the control moved to `cw` missed setup by 1.437 ns;
`doc/notes/logic_slow_corner_timing.md` lists every attempt. The routed
block is pictured in `doc/plots/flow_routed.png` from an earlier run, and
was not drawn again for this one.

## Not yet characterised

Mismatch in any block but the samplers, SF/FS corners of any block but the
samplers, supply noise, ESD stress, and layout of any block but the delay
line. The pending list
(`signoff/pending`) holds every row not met.
