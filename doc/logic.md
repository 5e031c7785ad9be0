# Training logic

The word-side logic of the slice is written in SystemVerilog (`rtl/`, top
module `wendqs_logic`). It feeds the serialiser and takes the deserialiser's
bytes, and after reset it trains the lane by itself. It sets the delay code of
the strobe and one reference tap for each sampler, finds the word boundary,
and then passes 16-bit words both ways.

Three clocks run in the logic (the plan's clock domains, after review X1):

- `cw`, 125 MHz, the word clock (the TX clock generator's /8): the registers
  and the register port, the sequencer, the training, and `tx_word` with
  `tx_ready`. The training decides at most once every hundred ns or so, so
  nothing it does needs 250 MHz.
- `clk250`, 250 MHz, c4 of the same divider chain: only the pattern
  generator and the TX gearbox, which must feed `d` every 4 ns. `cw` rises at
  every second rise of c4, 0.13 to 0.23 ns after it (the lane's Liberty view
  at ff and ss), so the paths between `cw` and `clk250` are synchronous and
  timed. Every `cw` register that `clk250` reads (the word taken, its flag,
  the pattern, and a phase bit that flips at every `cw` edge) goes straight
  into a `clk250` register, and the gearbox loads one word a `cw` cycle where
  the phase bit's copy has changed.
- `ck250`, from the deserialiser (the strobe divided by 4), mesochronous with
  the other two: the capture of `q`, the two PRBS7 checkers and their counts,
  framing, the RX gearbox, and `rx_word` with `rx_valid`, which leave the
  macro on `ck250` (a capture into `cw` at the same rate would sit at a phase
  set by the route, the trained code and drift). Counts cross to `cw` by the
  toggle handshake. Because `ck250` stops when there is no strobe, every wait
  on it in `cw` ends in a time-out.

| file | module | what it does |
|---|---|---|
| `wendqs_logic.sv` | `wendqs_logic` | top: the blocks below and the pins |
| `regs.sv` | `regs` | register port |
| `seq.sv` | `seq` | reset, bias, ladder settle, train, run and the drain before a command in run; one training point at a time |
| `train2d.sv` | `train2d` | training steps 1 to 6 |
| `rx_meter.sv` | `rx_meter` | `ck250` side: capture, checkers, framing count, the handshake's answer |
| `prbs.sv` | `prbs` | PRBS7, PRBS15, 1010, 0101 and the framing word 16'h00FF, a word at a time |
| `prbs7_check.sv` | `prbs7_check` | self-synchronising PRBS7 checker with error and ones counts |
| `gearbox_tx.sv`, `gearbox_rx.sv` | `gearbox_tx`, `gearbox_rx` | 16:8 and 8:16 with bit slip 0..15 |
| `sync2.sv`, `reset_sync.sv` | `sync2`, `reset_sync` | synchronisers |

Every file holds one module with its own timescale. The RTL is accepted by
Icarus 13 (`-g2012 -Wall`, no message) and by Yosys's `read_slang` (no
warning), and `tests/test_logic_rtl.py` checks both on the whole of `rtl/`.

## Pins

| pin | dir | clock | function |
|---|---|---|---|
| `clk250` | in | | c4 of the TX clock generator, 250 MHz |
| `cw` | in | | the TX clock generator's word clock, 125 MHz, rising at every second rise of c4 |
| `rst_n` | in | | power-on reset, active low, asserted at once and released two edges later in each clock |
| `d[7:0]` | out | `clk250` | byte to the serialiser, `d0` sent first; the serialiser captures it on c4's rise |
| `en_b` | out | `cw` | segment B of every driver (CTRL bit 2, taken at a point's code change and in the reset step); a static level |
| `en_rx` | out | `cw` | strobe receiver enable, on from the bias step; a static level |
| `deser_rst` | out | `cw` | deserialiser reset, active high, released at the end of the bias step; a static level |
| `dl[7:0]` | out | `cw` | delay code of the strobe; a static level |
| `s0c[4:0]`, `s1c[4:0]` | out | `cw` | reference taps of S0 and S1 (16 is mid-ladder); static levels |
| `ck250` | in | | RX word clock from the deserialiser |
| `q[7:0]` | in | `ck250` | received byte in time order, `q0` from S0, changing on `ck250`'s fall and captured on its rise |
| `tx_word[15:0]` | in | `cw` | word to send, bit 0 first, taken at a rising edge where `tx_ready` is high |
| `tx_ready` | out | `cw` | the word on `tx_word` is taken at this edge (every cycle, in run with CTRL source 0, low from the edge after a command) |
| `rx_word[15:0]` | out | `ck250` | received word, bit 0 first |
| `rx_valid` | out | `ck250` | `rx_word` is new (every second cycle, in run) |
| `reg_addr[5:0]`, `reg_wr`, `reg_wdata[15:0]` | in | `cw` | register port, registered at the port; a write presented at one rising edge lands at the next |
| `reg_rdata[15:0]` | out | `cw` | from a register: the register at the `reg_addr` taken at one edge, two edges later |
| `done` | out | `cw` | training has ended (any status) |
| `status[2:0]` | out | `cw` | status code |

A word goes out as byte 0 (bits 0..7) then byte 1, so bit 0 is the first bit
on the wire, and S0 and S1 each see every second bit. The orders are those of
`wendqs/prbs.py`. Note that the register port follows the synchronised reset,
so a write in the first two `cw` cycles after `rst_n` rises is lost.

The lane settings (`dl`, `s0c`, `s1c`, `en_b`, `en_rx`, `deser_rst`) are
static levels into the analog blocks, which capture none of them. The
sequencer changes them in its reset and bias steps and at a training point's
code change, while the `ck250` counters are held, and in run DL and VREF drive
the pins at once where CTRL bit 3 is set. Every decision that a count uses is
sampled at least 64 ns after the last change reaches the lane, even where the
settings take the whole 8 ns that the flow allows them from `cw`'s edge to the
pins, and no setting changes while a count uses the lane. The logic bench
checks both in every case.

## Registers and status codes

The register map and the status codes are tables in the datasheet
(`doc/datasheet.md`, Logic). A setting takes effect the next time the
sequencer or the training uses it, and the defaults give the point times in
the table of the next section.

A write of `en_b` (CTRL bit 2) does not reach its pin at once. The sequencer
loads it into its pin register at the code change of each training point and
in its reset step, and nowhere else, so it moves with the other settings
inside a point's hold. A write during training therefore reaches the pin at
the next point, and a write in run waits for the next command (CTRL bit 0 or
bit 1). You select the route by writing CTRL before the training starts, or
with the command that starts it.

SETTLE (bits 7:0) never reads below 10. A smaller value is taken as 10, the
least settle that keeps the 64 ns of the next section, as WINDOW2 clamps the
trim window.

## Training

After reset the sequencer holds the deserialiser in reset, enables the strobe
receiver for the bias wait (16 `cw` cycles, 128 ns), releases the
deserialiser, lets both taps settle at mid-ladder (8 cycles, 64 ns) and starts
the training. Every wait and time-out of the registers counts `cw` cycles of
8 ns. You can start it again with CTRL bit 0, or run the framing step alone
at the codes in force with CTRL bit 1 (next section).

Every training step is made of points. A point holds the `ck250` checkers
and counters in reset, changes the codes and `en_b` one cycle later (they
reach the pins a cycle after that), and releases the counters one `cw` cycle
before the settle (SETTLE, 10 cycles) ends. The checkers load for 4 `ck250`
cycles and then count over the window; the window's last counts are whole two
cycles after it ends, and the answer is taken from the count registers. The
`cw` side asks for the counts with a toggle of its own request and takes only
the answer whose acknowledge equals it. The toggles are outside the counters'
reset, and only power-on reset clears them, on both sides together. A short
`ck250` cycle or a runt on the sampler clocks at a code change therefore
falls inside the reset, and no answer can come from a counter that has just
been cleared.

The settle runs from the change of a setting at the lane to the sampling edge
of the oldest decision that a count uses, and it must be at least 64 ns (the
delay line's settle, and the ladder's where both taps step in opposite
directions). That decision is older than the count's opening. The first byte
counted is checked against the two bytes before it (the PRBS7 history), and
the oldest decision of a byte is sampled 6 ns before the `ck250` rise that
takes it, so the oldest decision comes 14 ns before the count opens. The count
opens 20 to 24 ns after the release (the reset synchroniser's two cycles and
the fill), 92 to 96 ns after the settings change at their registers. The
oldest decision therefore comes 78 to 82 ns after that change, and 70 to 74 ns
after it reaches the lane where the settings take the whole 8 ns that the flow
allows them. A SETTLE of 9 would leave 62 ns, so 10 is its least value. A full-scale
step of one tap alone takes longer than the 64 ns; the datasheet's "Reference
ladder settling" gives what the training's own moves of a tap leave before
these 70 ns. The settle of 10 costs 16 ns a point more than the 8 cycles of
earlier revisions. A settle of 9 with a fill of 5 `ck250` cycles also keeps 64
ns, by 2 ns, but it was measured at the same 16 ns a point, because the answer
reaches `cw` on its 8 ns grid.

The framing count takes its words from the RX gearbox, which keeps the last
four bytes and is not cleared by the hold. It opens 3 cycles after the
checkers' count, so that its first word reaches no further back than the
checkers' history.

A request left unanswered is drained before the next point. When the strobe
stops during a point, `ck250` stops with it, the point times out and the
training ends in NO_CLOCK with the request still open. The next point, in
this training or a later one, finds the acknowledge unequal to the request.
The sequencer then releases the counters at the settings in force, waits with
its timer (half the window in force plus the margin of SETTLE, as for any
answer) for the stale answer, drops it, and then takes the point. Only an
answer that never comes is a time-out. A training started while the strobe
is still missing ends in NO_CLOCK at the clock check, and the first point of
a training after the strobe has come back drains the old request and goes on
as usual.

1. Clock. `ck250` must toggle 8 times within CLOCK_TO, else NO_CLOCK.
2. Crossings. The TX sends 1010 with both taps at mid-ladder. The scan steps
   4 codes at a time (0, 4, ... 252, then 255). Where either sampler's
   majority of ones differs from that at the last code scanned, the codes in
   between are scanned one by one and the coarse code is measured again, so
   each sampler's vote is compared with the previous code's at every code
   around a flip. Each change is a crossing of that sampler, recorded at the
   first code past it, however narrow it is. A sampler's own crossings are a
   UI (about 50 codes) apart, so a coarse step can hold at most one of them;
   a flip and a flip back within one step (noise at a crossing with no
   crossing under it) is not seen. The crossing pitch (the UI in
   codes) is the widest gap between one sampler's neighbouring crossings,
   where that gap is at least 32 codes. A narrower one is noise at one
   crossing, because a UI is more than 32 codes on any line with less than
   8 UI of range.
3. Eye. The crossings of both samplers are merged in code order. Each gap of
   at least half a pitch is scanned with PRBS7, and its longest run of codes
   on which both checkers count no error is the eye if it is between half a
   pitch and a pitch long. The first such run is taken. Codes 0 and 255 never
   bound a run, so a failing run that starts at code 0 leads on to the next
   gap. Where there is no pitch, no sampler crosses twice within the range,
   which happens at some strobe phases wherever the range is under 2 UI
   (down to 1.31 UI at ff, 1.89 V, 125 C). The eye is then taken at an end of
   the range: the longer of codes 0 up to the first crossing and the last
   crossing up to 255 is scanned first, then the other. The UI is at least
   the larger of the last crossing and the codes from the first crossing to
   255 (a lone crossing's sampler would otherwise cross again inside the
   range), and the run must be at least half of that.
4. Trim. Each sampler is trimmed at its own crossing below the run, or above
   it where there is none, at the code nearest the crossing. That is the
   first code past it or the last code before it, so the first is tried and
   then the second. The TX sends 1010 and then 0101, and the sampler's tap is
   scanned over its 32 codes for each. The code where a pattern's fraction of
   ones crosses one half is its sum of ones over the scan divided by the bits
   a point, less one half. The tap is the mean of the two, rounded. A trim
   fails where either pattern's fraction is not above one half at tap 0 and
   below one half at tap 31. When both codes fail, the trim moves to the
   sampler's crossing on the other side of the run, and when those fail too,
   the training ends in NO_TRIM.
5. Centre. With the trimmed taps, every code within 8 codes of each edge of
   the run (inside its two crossings) is scanned again with PRBS7. Each
   sampler's lower edge is the start of its last clean stretch in the lower
   window and its upper edge the end of its first clean stretch in the upper
   one. The delay code is the middle of the common run, rounded down, which is
   the code with the largest lesser margin of S0 and S1 counted in codes.
6. Framing. The TX sends 16'h00FF and the RX gearbox tries slips 0 to 15
   until 8 words in a row match, else NO_LOCK. A last PRBS7 point at the
   trained codes fills FINAL0 and FINAL1, and the status becomes TRAINED.

The training centres in codes, not in time. A large step inside one half of
the run moves the code by up to half that step. A run at an end of the range
is cut short by it, so the code sits early or late of the eye's true centre
by up to half the part cut off.

| step | points | time a point (ns) | time (us) |
|---|---|---|---|
| crossings | 81 | 184 | 14.7 |
| eye | 88 | 234 | 20.6 |
| trim | 128 | 217 | 27.8 |
| edges | 21 | 234 | 4.9 |
| framing and last point | 11 | 267 | 2.9 |
| from reset release | | | 71.5 |

The table is the trace of the logic bench's ss-like case at a code-0 phase of
31 ps (`python -m wendqs.logic` on commit 7138644, RTL in Icarus on the
behavioural lane). Over the bench's trainings the time from reset release to
TRAINED was 70.1 to 87.4 us at the ss-like map, 70.3 to 89.1 us at tt and
73.2 to 89.8 us at ff, 70.1 to 89.8 us on the long route and 71.9 to 89.2 us
on the short one. Every point takes 16 ns more than with the settle of 8
cycles before, when the same cases gave 64.9 to 102.5 us. The V5 case is
shorter now (89.8 us against 102.5 us) because its noise draws differ and its
trims took 192 points against 288. A point takes about 30 ns
more than at 4 ns a control cycle: each of the control's own cycles, the
handshake's synchroniser into `cw` and `train2d`'s five-cycle wait after its
moves are twice as long, and the answer comes three `ck250` cycles after the
window, from the count registers; the counters' early release wins 8 ns of it
back. The coarse scan of step 2 takes about 80 points where every code took
256. The time grows with the gap scanned in step 3 and with each code the
trim tries again. The longest is the V5 case, where S0's trim fails at both
codes beside the largest step and moves to the far side of the run.

![Training trace at ss](plots/training_trace_ss.png)

The figure shows the delay code and both taps against time for the same run.
It comes from the behavioural lane with synthetic ss-like tables, not from
transistors. It was drawn before the changes for the slow corner (next
section) and before the control moved to `cw` with the coarse crossing scan,
which made the training 13 us shorter; it was not drawn again.

## Retraining

The delay of the strobe path moves with supply and temperature after
training, and the datasheet (Retraining) gives how often the slice must
train again at each corner. You retrain a running slice by writing CTRL
with bit 0 set and bit 2 at the route's `en_b`, at any time in run. Words
that the slice has taken are never lost. The slice takes no word while it
trains, so you hold your words while `tx_ready` is low.

The sequencer first drains the words in flight and then runs the whole
sequence of a start after reset. Framing alone (CTRL bit 1) is drained in
the same way. STATUS bits 11:9 give the sequencer state.

| state | code | `tx_ready` | `rx_valid` | lane settings | length |
|---|---|---|---|---|---|
| RESET | 0 | low | low | strobe receiver off, deserialiser in reset, `en_b` from CTRL | 1 cycle |
| BIAS | 1 | low | low | strobe receiver on | bias wait (16 cycles) |
| LADDER | 2 | low | low | deserialiser released, code 0, taps at 16 | ladder settle (8 cycles) |
| TRAIN | 3 | low | low | each point's codes | 70 to 90 us on the bench |
| RUN | 4 | high (CTRL source 0) | every second `ck250` cycle | trained codes, or DL and VREF where CTRL bit 3 is set | until a command |
| DRAIN | 5 | low | as in run for 28 cycles, then low | as in run | 32 cycles (256 ns) |

A retraining goes as follows.

1. The CTRL write lands, and at the next `cw` edge the sequencer leaves run
   for the drain. `tx_ready` falls after the edge that follows, and the
   word taken at that edge is the last one.
2. The words taken go on to `rx_word` as usual. `rx_valid` stays as in run
   for 224 ns after the command, about three times the 62 to 70 ns that a
   word takes from `tx_word` to `rx_word` on the logic bench. It then falls,
   32 ns before the reset step stops `ck250`.
3. The sequencer resets the strobe receiver and the deserialiser and trains
   as after reset. `done` stays high through the drain, the bias and the
   ladder settle, and falls when the first training step starts.
4. The training ends in run: `done` rises, `tx_ready` rises with source 0,
   and the first word taken reaches `rx_word` after the same latency.

Note that `rx_valid` also marks words that were never taken, at both ends of
the window. After the last word come the words of zeros sent in the drain
(about 20 on the bench), and after the training the last few words of its
final PRBS7 point (about 7) arrive ahead of the first word taken. As after
the first training, your receiver must find its own words among them.

The logic bench retrains a running slice twice. Both cases send words after
the first training, start again while words go, and send words after the
second training. The bench logs every word taken at `tx_word` and every word
at `rx_word` with `rx_valid`, and it checks that every word taken before the
start and after the training comes out equal and in order. The second case
moves every strobe instant of the lane by +116 ps, 1 ps every 4 `cw` cycles,
with words going between the first training and the start. Its second
training must find the code whose delay is 116 ps shorter, within 2 codes,
and both cases must keep their taps within 2 codes.

| case | codes, first and second training | `tx_ready` low (us) | from the last word out to the first word out (us) | words not taken between | latency (ns) |
|---|---|---|---|---|---|
| undisturbed, tt-like map, long route | 99 and 99 | 73.14 | 73.14 | 27 (20 in the drain) | 61.5 |
| +116 ps drift, ss-like map, short route | 95 and 75 | 70.72 | 70.72 | 27 (19 in the drain) | 69.5 to 69.7 |

Both passed in the bench's run on commit cbea3a2 (RTL in Icarus on the
behavioural lane), with every word equal: 404 words before the start and
198 after the training in the first case, 868 and 198 in the second. Before
the drain was added, a start left run at once and lost the last 3 and 4
words in flight (`doc/notes/logic_retrain_words_lost.md`).

## Timing

`clk250` and `ck250` run at 4 ns and `cw` at 8 ns, and the logic must meet
setup at the slow corner of the cell library
(`sky130_fd_sc_hd__ss_100C_1v60`, 5 % derate). A cell takes 0.3 to 0.6 ns
there, so a 4 ns register-to-register path can hold only about 7 to 9
cells. The RTL is written for that, and no multicycle path is used.

- The control (`regs`, `seq`, `train2d`) runs on `cw`, so its deepest paths
  have 8 ns. `train2d` still keeps every comparison, sum and list lookup that
  a step decides on in registers of its own, up to five stages deep, and
  decides only when they have settled (5 cycles after each of its moves). An
  answer is read one cycle after `pt_done`, three cycles after on a trim
  point and four after the last point of a trim. The next point of a scan is
  sent from the wait state itself.
- The register port is registered both ways, so no port path holds more than
  a register and a buffer.
- Every `cw` register that `clk250` reads goes straight into a `clk250`
  register: the `cw` tree is deeper than `clk250`'s (about 2.3 against 0.7 ns
  at the slow corner), which leaves those paths about 2 ns.
- `prbs7_check` registers the mismatch bits and the bits, sums them and
  registers the sums, and adds them to counts whose low four bits and high
  eight are added apart, with the carry between them registered. The counts
  need no saturation (a window of at most 255 cycles counts at most 1,020).
  `rx_meter` answers from the count registers three cycles after the window.
- `gearbox_rx` registers its 16:1 selection at every cycle and takes the word
  a cycle later.
- `prbs` registers its word between the cycles where the gearbox takes one.
- `seq` and `rx_meter` keep the end of each wait in a flag register beside
  its counter.

To check it after synthesis, run `make sta-synth` with `FLOW_HOME` set. It
runs the flow's own synthesis step (variant `sta_synth`, under `build/flow`)
and then OpenSTA on the netlist with the slow Liberty, `flow/constraint.sdc`
with ideal clocks and the Liberty's `Small` wire-load model. It lists every
register below +0.8 ns, prints the worst register path and port path of each
clock and the cell count, and exits with an error when any of them is below
+0.8 ns. The report is `build/sta_synth/sta.rpt`. The last run, with 7467
cells, gave these worst slacks:

| clock | register paths (ns) | port paths (ns) |
|---|---|---|
| `clk250` | +0.88 | +3.04 |
| `cw` | +3.00 | +3.84 |
| `ck250` | +0.29 | +1.47 |

The check still fails on `ck250`: the answer registers' enable from the
request's synchroniser (+0.29 ns) and the checkers' low counts (+0.41 ns)
are below the aim. With ideal clocks the check sees none of the skew between
the `cw` and `clk250` trees. That last run predates the drain state and the
settle of revision T, and `make sta-synth` was not run again after them. The
flow bench in the CI run of commit 482b7cc routed the present RTL, with every
`cw`/`ck250` crossing bounded, at +0.202 ns worst setup and +0.106 ns worst
hold over both corners (`doc/datasheet.md`, Routed logic); before the
control moved to `cw` it missed setup by 1.437 ns. Each attempt is recorded in `doc/notes/logic_slow_corner_timing.md`.
With the drain state the flow bench routed the RTL of commit cbea3a2 at
+0.303 ns setup and +0.142 ns hold, and with the eye at an end of the range
the CI run of commit 8922628 at +0.278 ns and +0.109 ns, and with the q
input delays of the corrected Liberty view (0.270 ns at most) the CI run of
commit bfd281d at +0.331 ns and +0.125 ns (`doc/datasheet.md`, Routed logic).

## The behavioural lane

`tb/lane_model.sv` is a bench model of the analog lane for Icarus. It is never
synthesised. It reads the tables of `doc/model.md` from the folder given by
`+tables=DIR`, generates `clk250`, `cw` (rising 200 ps after every second
rise of `clk250`) and the 1 GHz strobe, and meets the logic
only at the pins above. The serialiser captures `d` on `clk250`'s rise and
places its bits on the data grid 32 bits plus the channel latency later.
A strobe edge enters the delay line every 500 ps and leaves it at the
instant of `s0_ps` or `s1_ps` for the code in force when it entered. Edges
never pass each other, so a code change can bunch them as on transistors.
At each instant the sampler compares `lvl_mv` (plus jitter, noise and
crosstalk) with its tap plus its offset, and the taps follow a code change
with an 8 ns time constant. The model deserialiser pairs S0 and S1 decisions
into `q` (`q0` from S0) and launches it 80 ps after `ck250`'s fall, `ck250`
being the strobe divided by 4. Each byte on `q` carries a tag (`q_oldest_ns`)
with the sampling time of its oldest decision, which the bench's settle check
reads.

Noise, jitter and crosstalk come from a table of 4096 `$dist_normal` draws made
with the seed of `params.txt` and picked by a 32-bit xorshift, so a run
repeats exactly and no Python call is made per bit. One training takes 3 to 6
CPU seconds.

| plusarg | effect |
|---|---|
| `+tables=DIR` | table folder (required) |
| `+latency=N` | channel latency in bits, 0..15; the bench also changes it during a run |
| `+runt` | one 39 ps pulse on the sampler clocks at every delay-code change, which adds an S0/S1 decision pair of random bits and one divider count, so `ck250` has a short cycle |
| `+no_strobe` | no strobe at all |
| `+strobe_stop_ns=N` | the strobe stops N ns into the run |
| (`strobe_cut`) | a register that the bench sets to stop the strobe and clears to start it again |
| `+off0_uv=N`, `+off1_uv=N` | sampler offsets in uV, in place of `params.txt`'s |
| `+stuck_q=N +stuck_value=V` | deserialiser output bit N stuck at V |
| `+frame_corrupt` | bit 3 of every byte 8'hFF inverted at the serialiser (PRBS7 never sends that byte) |
| `+closed` | a closed channel, where every decision is a coin toss |
| `+comb` | decisions at codes 1 and 2 mod 4 spoiled, one in every 3 to 7 by code |
| `+clean` | no noise, jitter or crosstalk |
| `+trace=FILE` | (bench top) one line a training point |
| `+settings_ps=N` | (bench top) delay of the lane settings from the logic's pins to the lane, 8000 by default |

## Training from the blocks bench

`wendqs.logic.train(tables, workdir, route, seed=1)` trains the RTL on the
behavioural lane from a table folder that follows `doc/model.md`, in Icarus
through cocotb, from reset release to TRAINED or a failure status. It copies
the folder into `workdir/tables` with `seed` in `params.txt`, writes `en_b`
from `route` (`"long"` or `"short"`), and returns a dictionary:

| key | what |
|---|---|
| `status` | TRAINED, NO_CLOCK, NO_EYE, NO_TRIM or NO_LOCK |
| `dl_code`, `vref0`, `vref1` | codes on the pins at the end |
| `train_time_us` | simulated time from reset release to the end |
| `crossings_s0`, `crossings_s1` | recorded crossing codes of each sampler |
| `eye` | first and last code of the run found in step 3 |
| `edges` | the common edges found again in step 5 |
| `trim_codes` | delay code at which each sampler was trimmed |
| `slip`, `final_errors`, `words` | framing slip, PRBS7 errors at the trained codes, words sent back after training |
| `settle` | counts opened, those that used a decision sampled within 64 ns of a change of a lane setting at the lane, those during which a setting changed, and the least time from a change to a decision that a count used |
| `trace` | path of the trace (time in ns, step, delay code, both taps, pattern, slip, counts) |

It raises `SimulationError` when the build or the simulation fails or when the
training does not end within 20000 `cw` cycles (160 us), and `ValueError` or
`FileNotFoundError` on a folder that breaks the format. It never returns a
default.

## The logic bench

Run `python -m wendqs.logic` (or `make logic`) from the project root. It builds
the RTL and the bench with cocotb's Icarus runner, runs every case below one
simulation at a time with a cycle budget, and prints one line a case, then
`failures = N` (cases failed) and `x_outputs = N`. It ends with a non-zero
status only when a build or a simulation fails. `--only TEXT` runs the
cases whose name contains TEXT.

The cases train on synthetic tables written by `wendqs/logic.py` from typed
inputs. The delay maps (`tests/cases/maps/`) carry the dl bench's insertion
delay, range, largest step and duty error at each corner, with uneven steps.
Four more maps have ranges near or under 2 UI. Three are measured
(`lane_*.toml`, written by `make strobe-maps`): each sampler's instant at
every code on the long route from the blocks bench's runs at ff (2.04 UI)
and at ff with 1.89 V (1.31 UI) and 1.71 V (1.47 UI) at 125 C, on
transistors with the delay line extracted, steps back at the carries
included. The fourth is the ff-like map shortened to 1.99 UI with the lane's
duty error at ff (-3.3 ps). A case on a measured map moves both instants by
its phase, and the one case at the lane's own phase keeps them as measured.
The channel (`tests/cases/logic/channel.toml`) gives an eye of about 1.7 V
about VDD/2 with the lane's slowest crossing slew (11.4, 15.5 and 21.1 mV/ps
at ss, tt and ff), rising edges 1.2 to 1.3 times faster than falling ones,
2 ps rms of jitter, 1.5 mV rms of noise and 20 mV of crosstalk.

Each trained case is judged against a reference computed from the tables
alone. The reference finds each sampler's crossings and the tap each trim
should find. It calls a code clean for a sampler when a 64-bit PRBS7 window
there more likely counts no error than some, the probability of a wrong bit
being averaged over the 16 bit histories with jitter, noise and crosstalk.
It then applies steps 3 to 5 to the crossings that the run recorded. A
trained case passes when:

- the status is the expected one and `en_b` follows the route;
- each recorded crossing is within a code of the reference's, and a crossing
  that one of them misses sits within 2 codes of either end of the range. On
  a measured map, whose steps go back at the carries, a sampler's instant can
  cross one boundary three times within a few codes, and the coarse scan then
  records one of them. There the reference's crossings within three jitters
  (6 ps) of each other are one place, a recorded crossing agrees with it
  where it is within a code of one of them or its instant (or the code
  before's) is within 6 ps of one, and a place of an odd number of crossings
  must be crossed;
- each sampler was trimmed at one of the codes that step 4 tries, a later
  one only where every earlier one flips by less than a quarter either way,
  and its tap is within a code of the reference's at that code;
- the code is exactly the middle (rounded down) of the common edges that the
  run reports, and within a code of the reference's centre;
- the trained codes read PRBS7 without error, and 200 words from the word
  side come back equal and in order.

Every case, trained or not, checks the settle of every count (see
Training). The bench delays the lane settings by 8 ns from the logic's pins
to the lane, the whole of the cycle that the flow allows them from `cw`'s
edge, and tags each decision with its sampling time. At the opening of each
count, `tb/tb_top.sv` takes the oldest tag of the byte in `q_r` and of the two
bytes before it, which the checkers' history holds, and it follows the tags
through the RX gearbox to each word that the framing count takes. A case fails
where a count used a decision sampled less than 64 ns after the last change of
a lane setting at the lane, or where a setting changed between that decision
and the count's end. A case that expects a clock also fails where no count
opened. The bench prints the least settle over all cases as `settle_min_ns`,
and the sign-off run bounds it by a goal of at least 64 ns. In the last run
the 17,182 counts of the bench's cases gave 70.0 to 71.3 ns at each case's
least, 70.05 ns over all (the runt case, where the runt's decisions bunch the
strobe's edges). With the settings at the lane as soon as at the pins
(`+settings_ps=0`) the least settle is 8.0 ns longer, which
`tests/test_logic_rtl.py` checks.

Over all trained cases the mean of the code less the reference's centre must
lie within half a code (it is about -1/4 because the middle is rounded down).

| group | cases | what is checked besides the above | last result |
|---|---|---|---|
| routes | long and short tables at tt | | 2 passed |
| ss-, tt- and ff-like maps | 8 phases over 1 UI each, two that put a crossing of S0 or S1 within the duty error of code 0 (V1), and at ff the 18.7 ps step with S0's crossing in its middle (V5). Routes alternate, and the latency is 7 k mod 16 for the k-th case. | S1's crossings one duty error below S0's, and at V5 the trim taken at the crossing above the run | 31 passed |
| maps of short range | the measured maps at ff 1.89 V 125 C, ff 1.71 V 125 C and ff, and the ff-like map at 1.99 UI: 8, 6, 4 and 4 phases over 1 UI, the two V1 phases, and where the range is under 2 UI S0's crossing just below code 255 and the middle of the widest band of phases at which neither sampler crosses twice (0.5 ps steps, at the case's route and latency or the next); the lane's own phase at ff 1.89 V 125 C | S1's nearest crossing one duty error from S0's, and in the band case that neither sampler crosses twice | 37 passed |
| offsets (R1) | +25 / -25 mV and -25 / +25 mV | trimmed taps differ by 4 +- 1 | 2 passed |
| S3, S4 | a clean channel with S0's crossing inside the 20.8 ps step and no failing code at it, and code 0 inside a failing run | the case does what it says | 2 passed |
| S5, V2 | `+runt` at every code change, and `+comb` | With runts, a runt at each of the training's code changes (at least 150 of them), no ones count under 1010 and no error count inside the eye is spoiled away from a crossing. With the comb, every eye point reads errors exactly where the lane spoiled it, with at least 3 different counts, and the training ends in NO_EYE. | 2 passed |
| latency (R7) | one training, then framing again at latencies 0 to 15 | TRAINED and words equal at each | 1 passed |
| strobe lost (T1) | one training, then another in which the strobe stops while a point waits for its answer, a third started without the strobe, and a fourth once it is back | NO_CLOCK with the request unanswered, NO_CLOCK with the counters held and the request still open, then TRAINED with the first training's codes | 1 passed |
| retraining (X4) | one training, words, a second start while words go, words again; undisturbed, and after a +116 ps drift of the lane's strobe path | every word taken before the start and after the second training equal and in order, TRAINED at the end, the code moved by the drift within 2 codes and the taps within 2 | 2 passed |
| CTRL writes (T3) | SETTLE written 0 with the margin at 20, then 61 writes of CTRL through the training, every fourth point and 0 to 16 cycles after its code change, `en_b` off and on and the run source changing | SETTLE reads back 10, `en_b` moves at the pin at least 10 times, and the settle checks above | 1 passed |
| failures | closed channel, no strobe, strobe lost at 40 us, trim that cannot flip (+400 mV), framing that cannot match, `q3` stuck at 0 | NO_EYE, NO_CLOCK, NO_CLOCK, NO_TRIM, NO_LOCK, NO_EYE | 6 passed |
| centring | mean of code less centre over 80 trainings | within +-0.5 | -0.26 |
| registers | reset values, read-back, read-only, NO_CLOCK with no `ck250` | | passed |
| reset | every output of `wendqs_logic` with no clock, in reset, after release, with `ck250` running | no X or Z | 0 |

The cases run side by side (`--workers N`, 4 by default), each Icarus run
holding one core of the project's pool (`wendqs/cores.py`); the bench prints
each case's lines in case order once it and the cases before it are done, and
ends with `wall_s`, `cpu_s`, `failures` and `x_outputs`. `--workers 1` runs
one case at a time, with the same output but for its cost lines.

Last run, on commit 60d4760: `signoff sim signoff/wendqs.toml logic`,
`failures = 0`, `x_outputs = 0`, `settle_min_ns = 70.00`, 146 s of wall and
566 CPU s with 4 workers for 87 cases. The 37 cases on the maps of short
range took 5 to 8 CPU s each. The run on commit cbea3a2, before them, took
263 CPU s for 50 cases.

### Full phase sweep

`make logic-sweep` trains every code-0 phase from 0 to 490 ps in 10 ps steps on
both routes and the seven maps (700 trainings) and judges each as above. It
is outside CI.

The first run, before the two fixes described in `doc/notes/logic_trim_side.md`
and `doc/notes/logic_reference_edges.md`, failed 10 of the 300 trainings. Eight
ended in NO_TRIM (7 on the short route) because the trim used only the first
code past each crossing. Two (tt at 240 ps, both routes) were judged 1.5 codes
off by a reference whose fixed noise margin put an edge two codes away. The
second run, after those fixes, trained every phase. Of its 600 trims, 487 used
the first code past the crossing, 107 the last code before it and 6 the
crossing on the other side of the run.

The last run, `make logic-sweep` on commit 60d4760 (the end of the range
taken where no sampler crosses twice, and the four maps of short range added,
700 trainings), gave the results below.

| map | route | trainings | failures | largest distance of the code from the centre (codes) | training time (us) |
|---|---|---|---|---|---|
| ss | long | 50 | 1 | 1.5 | 68.5 to 85.4 |
| ss | short | 50 | 0 | 1.0 | 68.2 to 119.2 |
| tt | long | 50 | 0 | 1.0 | 67.8 to 87.2 |
| tt | short | 50 | 0 | 1.0 | 68.3 to 89.6 |
| ff | long | 50 | 0 | 1.0 | 71.7 to 97.8 |
| ff | short | 50 | 1 | 1.5 | 72.0 to 121.6 |
| ff 1.89 V 125 C (measured) | long | 50 | 2 | 1.5 | 79.1 to 98.4 |
| ff 1.89 V 125 C (measured) | short | 50 | 1 | 1.5 | 79.4 to 112.1 |
| ff 1.71 V 125 C (measured) | long | 50 | 2 | 1.5 | 78.9 to 93.0 |
| ff 1.71 V 125 C (measured) | short | 50 | 1 | 1.5 | 79.8 to 106.2 |
| ff lane (measured) | long | 50 | 0 | 1.0 | 71.6 to 96.0 |
| ff lane (measured) | short | 50 | 1 | 2.0 | 72.2 to 97.8 |
| ff-like at 1.99 UI | long | 50 | 0 | 1.0 | 76.7 to 112.9 |
| ff-like at 1.99 UI | short | 50 | 0 | 1.0 | 77.3 to 127.3 |

Every phase trained, and the mean of the code less the reference's centre was
-0.24 codes over the 700 trainings. The run took 1,659 s of wall and 4,643
CPU seconds (3 at a time, beside a lane run and the flow). The first six rows
equal those of the run on commit 9e2a644.

Nine trainings failed, each with its code 1.5 or 2 codes from the
reference's centre and every other check passed. Two are those of the run
before: ss on the long route at 410 ps (code 62, centre 63.5) and ff on the
short route at 330 ps (code 86, centre 87.5). In both, both edges found in
step 5 came out a code lower than the reference's. The lower edge read clean
one code early where the reference expects 0.76 and 1.48 wrong bits in the
window (so no error about a third of the time), and the upper edge read an
error one code early where it expects 0.009 and 0.47 wrong bits. The middle
then moved by a code, and rounding down adds half a code. The other seven are
on the measured maps (ff 1.89 V 125 C at 140 ps on both routes and at 480 ps
long, ff 1.71 V 125 C at 340 and 400 ps long and 400 ps short, the ff lane
map at 170 ps short). In each, one edge of step 5 stopped two or three codes
short of the reference's beside a carry whose step goes back (within 3 codes
of the edge): the codes before the step sample later than the codes after
it, so one of them reads an error by noise and ends the clean stretch there.
The cases stay in the sweep as failures (`doc/notes/logic_sweep_edge_draws.md`,
`doc/notes/logic_short_range_no_eye.md`).

Twenty-nine trainings took longer than 100 us, 28 of them on the short
route: 13 on the ff 1.71 V 125 C map and 10 on the ff 1.89 V 125 C map,
where in the six examined the eye scan took 178 to 199 points (most of the
range) and one sampler's trim failed at its first code (192 trim points
against 128), two each on the ss and ff maps (106.7 to 121.6 us, as
in the run before) and one on the 1.99 UI map (127.3 us). The long route's
longest is 112.9 us (1.99 UI map, 350 ps). In the run before, the four over
100 us each had trims failing at one code or more, and at the worst (ff,
short, 290 ps) the trim took 352 points, about 76 us at 217 ns a point. The
stretch row is judged on the `blocks` bench (77.4 us at ss, see
`doc/datasheet.md`).

### The training fault

`tests/faults/train2d_slip.patch` is a deliberate test bug for `patch -p1`
from the project root. It sets the delay code one code above the middle of the
edges found again in step 5. Applied to a copy of commit 7138644, `python -m
wendqs.logic` printed `failures = 42`. Every one of the 41 trained cases with
a centre check failed because its code was not the middle of its own edges,
one of them was also more than a code from the reference's centre, and the
mean centring error was +0.71 codes. Without the patch the same command
prints `failures = 0`.
