# logic: register paths cut for 4 ns at the slow corner

**Seen.** The first flow run missed setup by about 9 ns at
`sky130_fd_sc_hd__ss_100C_1v60` (see `flow_setup_slow_corner.md`). The
training logic had register-to-register paths of up to 30 cells, while a
4 ns cycle at that corner holds about 7 to 9.

**Check.** `make sta-synth` runs the flow's own synthesis step
(`FLOW_VARIANT=sta_synth`, so the netlist is the one the flow places) and
then OpenSTA on `1_2_yosys.v` with the slow Liberty, `flow/constraint.sdc`
with ideal clocks (both clocks at 4 ns, the 5 % derate, the port budgets and
the lane's `io.sdc` written from `lib/wendqs_ss.lib` and `lib/wendqs_ff.lib`)
and the Liberty's `Small` wire-load model. It prints every register below
+0.8 ns and the worst register path and port path of each clock, and it
fails when any of them is below +0.8 ns. Reset recovery is printed but not
judged, because the reset net is buffered only in placement.

A first loop with Yosys and ABC mapped straight to the slow Liberty gave
-7.48 ns (`clk250`) and -4.35 ns (`ck250`) on the original RTL. It was dropped
because its mapping differs from the flow's (no adder cells, another ABC
script), which made every comparator a ripple of `maj3` cells.

The same RTL always gives the same netlist, but any change moves ABC's
choices elsewhere too. The port paths, whose RTL did not change, read -1.47
to -2.25 ns over the attempts below, so differences below about 0.3 ns
between attempts are noise.

| attempt | change | `clk250` registers | `ck250` registers | ports (`clk250`) | cells |
|---|---|---|---|---|---|
| 0 | original RTL | -11.72 (30 cells, `u_train.i0` to `u_train.code`) | -4.29 (15 cells, `u_meter.q_r` to `u_check1.errors`) | -2.16 | 6505 |
| 1 | `train2d`: every comparison, sum and list lookup registered; the steps wait for them (below) | -2.60 (`index` to `pitch_has0`) | -4.22 | about -1.3 | about 6600 |
| 2 | widest crossing gap kept during the scan (no walk in `T_PITCH`); trim settings registered; `prbs7_check` registers its check before the add, answer one `ck250` cycle later | -1.83 (`u_seq.wait_count`) | -2.19 (`u_meter.cycle` to `match_best`) | -2.25 | |
| 3 | settle counter as a shift register; window ends registered in `rx_meter` | -1.55 (`u_seq.wait_count`) | -1.46 (`cycle` to `match_best`) | -1.93 | 6732 |
| 4 | `seq`: zero flags kept with `wait_count` and `timer`; `rx_meter`: `counting` and `window_done` registered | -1.30 (`xb` to `high_last_w`) | -1.56 (checker history to `new_errors_r`) | -1.72 | 6739 |
| 5 | checker: predicted bit and all-zero test of the history registered with it; edge windows, trim sum and common edges split over more stages; framing compare without the adder | -0.99 (`code` to `run_span`) | -0.58 (`word` to `match_best`) | -1.48 | 6652 |
| 6 | 8-bit subtractions split into halves; tap flags; framing count a cycle after the word | -1.00 (`step` to `step`) | -0.68 | -1.81 | 6648 |
| 7 | commands (`start`, `frame_only`) after the step case; run comparisons a cycle ahead | -0.66 (`step` to `vref0`) | -0.35 (`q_r` to `new_errors_r`) | -1.47 | 7034 |
| 8 | answer at the original cycle with the counts due at the next edge; next point sent straight from the wait states | -1.25 (`u_seq.pt_timeout` to `code`) | -0.40 | -2.03 | 7176 |
| 9 | answer branch ahead of the time-out branch in each wait state | -0.78 (`step` to `code`) | -0.40 (`u_check0.ones` to `ones0`) | -1.67 | 7039 |
| 10 | one-hot state flags a cycle late, with a parallel case | -1.32 (`at` to `pt_window`) | -0.71 | -2.11 | |

Attempt 10 was taken back, because ABC turned the one-hot selects into slow
`or4_1` trees. The RTL is attempt 9.

**What changed in the function's timing.** Nothing a step decides changed.

- `train2d` registers every value a step decides on (up to 5 stages) and
  waits 5 cycles after each of its own moves before deciding again. A point's
  answer is read one cycle after `pt_done`, three on a trim point (its sum is
  added in two halves) and four on the last point of a trim.
- The next point of a scan is sent from the wait state itself, which saves
  the cycle that the separate send state took. The first point of each step
  still goes through that state.
- The widest gap between one sampler's neighbouring crossings is kept as
  the crossings are recorded, so `T_PITCH` takes one move instead of seven.
- `prbs7_check` registers the check of each cycle and adds it a cycle later.
  `rx_meter` still answers at cycle `FILL + window`, with the sums due at the
  next edge (`errors_next`, `ones_next` and the framing run), so the point
  time on the `ck250` side is unchanged.

The changes rest on these facts of the design, each checked by the bench:

- `seq` sends `start` and `frame_only` only while the steps are idle or
  done, so the commands may simply override the step case.
- A point ends either in an answer or in a time-out, never both, so the
  answer branch may come first.
- A word comes every second `ck250` cycle, so the framing run's comparisons
  taken a cycle early see counts that cannot change in between.
- `window` changes only while `hold` keeps the counters cleared, so the
  window ends registered in `ck250` have settled before the count starts.

The new `prbs7_check` check was compared with the original module over
198 750 cycles of PRBS7 with flipped bits and runs of zeros in a separate
Icarus bench (not kept in the project). The counts agreed on every cycle.
With the all-zero test taken from the wrong end of the history the same
bench reported 192 718 mismatches.

**Result.** The logic bench (`make logic`) ended with `failures = 0` and
`x_outputs = 0`. Training took 77.4 to 89.7 us at the ss-like map, 77.3 to
88.7 us at tt and 78.2 to 91.2 us at ff (before: 76.0 to 88.2, 75.8 to 87.1
and 77.1 to 94.3 us). The trim points take 9 ns longer each, and the sending
of points from the wait states makes up for the cycle added to every answer.

After synthesis the register paths are still short of the +0.8 ns aim:
-0.78 ns in `clk250` and -0.40 ns in `ck250`. In `clk250` they are the
step decode of `train2d` feeding the enables of about 100 registers through
`mux2_1` cells. In `ck250` it is the answer registers after the saturating
add. The port paths of the register port (`reg_addr` to the settings and
`reg_rdata`) are at -1.67 ns, because the input budget takes 1.6 ns of the
cycle and the write decode and read multiplexer take about five cells. They
were not changed, because the port must keep its one-cycle write and read.

**Flow run.** The flow bench (`python -m wendqs.flow` on a copy of the tree
with this RTL, its own work folder, two threads) routed the block with no
DRC violation and 11 172 cells in 1544 s. Its report gave -1.44 ns worst
setup and +0.093 ns worst hold over both corners, against -8.73 ns setup
after the first run's repair. OpenSTA on the routed netlist and its SPEF at
the slow corner split the setup slack as follows.

| paths | `clk250` (ns) | `ck250` (ns) |
|---|---|---|
| register to register | -0.82 | -0.65 |
| from ports | -1.45 (`reg_addr` into `u_regs`) | +2.15 |
| to ports | -1.15 (`en_b`, `dl`, `s0c`, `s1c`, `deser_rst`) | +1.14 |

The register paths lost about 0.05 ns (`clk250`) and 0.25 ns (`ck250`) from
the check after synthesis, so that check tracks the routed block. In
`ck250` the worst are the answer registers (`ones0`, `err0`) after the
saturating add and the checkers' `new_errors_r`. The outputs to the lane are
timed against the `clk250` port, which has no tree, while their registers
sit 1.85 ns down the built tree. That part of the miss comes from the
constraints and cannot be cut in the RTL.

## Revision X: the control on cw (attempt 13)

**Cause of what was left.** The routed miss of -1.44 ns had three parts that
the RTL alone could not cut at 4 ns: the register port's decode against a
1.6 ns input budget, the lane settings timed as if c4 captured them while
their registers sit about 2 ns down the tree, and the control's decisions
(`train2d`) on a 4 ns cycle. The checkers' saturating add was a fourth.

**Change** (the plan's clock domains after review X1, with Y1, Y2, Y4, Y5):

- `regs`, `seq`, `train2d`, `tx_word` and the register port on `cw` (8 ns);
  `clk250` keeps only the pattern generator and the TX gearbox; `ck250` the
  checkers, framing, `gearbox_rx` and `rx_word`.
- The register port registered both ways (a write lands one `cw` cycle after
  it is presented, a read answers two cycles after its address).
- The lane settings constrained as the static levels they are: at most 8 ns
  from `cw`'s edge at the port to the pin, no hold, and the logic bench fails
  any case where a count opens within 72 ns of a change at the pins.
- `cw` to `clk250`: each `cw` register that `clk250` reads goes straight into
  a `clk250` register. The first try fed the gearbox's load (`cw`'s phase
  bit through an XOR to 49 enables) and the pattern (into the PRBS word)
  straight from `cw`: with the `cw` tree 1.6 ns later than `clk250`'s at the
  slow corner, those paths stood at -0.95 and -0.66 ns after the tree and
  -0.16 and -0.04 ns after its repair.
- `ck250`: the clock-presence toggle every fourth cycle (Y1); counts with no
  saturation, the mismatch bits and the bits registered, then summed and
  registered, then added as four low bits and eight high bits with the carry
  registered (Y4); the answer from the count registers three cycles after
  the window; `gearbox_rx`'s selection registered before the word.
- Training time (Y5): the counters released one `cw` cycle before the settle
  ends, and the crossing scan in steps of 4 codes with every code scanned
  where a coarse point flipped (77 points where 256 were).

Two tries on the way did not hold:

- The settings first had 4 ns from `cw`'s edge at the port to the pins, with
  the counters released two cycles early (the count opening at least 68 ns
  after a change at zero delay). The `cw` tree alone takes 2.3 ns at the slow
  corner, so the settings' paths stood at -0.55 ns after the tree, and 68 ns
  less a longer allowance would leave the lane less than its 64 ns. Now the
  settings have 8 ns, the counters are released one cycle early (76 ns at
  zero delay), and the bench fails any count within 72 ns.
- With the coarse scan the training changes the code about 200 times instead
  of over 256, so the bench's check that the `+runt` case put a runt at every
  code change, which asked for 256 runts, failed with 199 runts for 199
  changes. The check now counts the changes in the trace and asks for a runt
  at each (and at least 150 changes).

`make sta-synth` after synthesis, slow corner, ideal clocks, 7467 cells:
`clk250` registers +0.88 ns, ports +3.04; `cw` +3.00 and +3.84; `ck250`
+0.29 and +1.47 (against -0.78 / -1.67 and -0.40 / +1.47 before).

**Result.** The flow bench (`python -m wendqs.flow`, four threads for
routing) routed the block with 11,088 cells, no violation, +0.213 ns worst
setup and +0.107 ns worst hold over both corners. Worst setup at the slow
corner by group: `ck250` +0.21 ns (the low count's add into its carry),
`clk250` +0.86, `cw` +1.22, the lane settings +3.54 against their 8 ns.
`flow_setup` is met; the flow bench in the CI run of commit 58ab307 gave the
same figures. The logic bench (46 cases, reset and registers) and
`make logic-sweep` (300 of 300 trained) pass on this RTL; training on the
long route takes 63 to 81 us but for phases where a trim moves to the far
side of the run (up to 103.9 us, one phase of the sweep).
