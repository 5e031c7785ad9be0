# CI over its CPU budget with the extracted delay line

Failure: the CI run of 2026-12-20 with the second delay line (schematic with
estimated plate loads) took 4.29 CPU-hours against 3.5, and 41.7 minutes on
8 cores. By bench, from that run's logs: `blocks` 1,870 to 2,070 CPU s a
corner, `lane` 1,800 to 2,060, `dl` about 1,200 at ss and at ff, `sampler`
990 (20 samples), `logic` 210. Measured on a quiet machine, the extraction
costs more again: a delay-map slice of codes 192 to 255 at ss took 246 CPU s
on the merged extraction and 160 on the estimated schematic.

Cause: eight delay maps a run (`blocks` and `lane` at three corners, `dl` at
two), plus one more in the `dl_fine_reversed` fault. Each map steps all 256
codes, and every code must wait for its edge pair to leave the line, so a code
costs about the line's delay plus 2 ns of simulated time: 6.6 ns at ss, where
the second design's delay runs from 3.56 to 4.77 ns (the first design's
insertion was 2.1 to 2.3 ns). A map costs about 1,000 CPU s, more than half of
all the CPU that CI spends. Each bench reruns what it needs at its corner, so
the lane bench repeats the blocks bench's runs of the long route.

Attempts:
1. Runs shared between benches. A content-keyed cache of ngspice runs let the
   lane and dl benches take the blocks bench's identical runs (the lane at ss
   then spent 431 CPU s, dl none). It was taken out again: the benches of this
   project share no results and write no cache, so that every figure comes from
   its own bench's waveforms.
2. A larger time step in the map (`signoff sim` scratch runs of codes 160 to
   224 at ss, extracted). Against the lane's 10 ps, a largest step of 15 ps
   saved 30 % of the CPU and 20 ps saved 40 %, but moved every delay by 3.7
   and 8.4 ps, scattered them by 0.4 and 1.4 ps, and changed single steps by up
   to 1.2 and 1.5 ps. Gear integration saved nothing. Not taken: even with 20
   ps the total stays near 3.9 CPU-hours on a quiet machine.
3. Shorter settling at a carry into code4 (5 ns instead of 12): 6 % of the
   CPU, and one carry's step moved by 0.8 ps. Not taken, for the same reason.

What would meet it: a line with less insertion delay (each nanosecond off the
delay saves about 15 % of a map), or a whole-lane end-to-end run without the
DQ path. Both are changes to the design or its benches beyond this issue, so
the row `ci_cpu_budget` stays on `signoff/pending` with the CI run's figure.

The CI run of 2026-12-20 with the extraction in every bench, the Liberty
view and the flow took 5.86 CPU-hours and 75 minutes: `blocks` 2,471 to
2,620 CPU s a corner, `lane` 2,304 to 2,421, `dl` 1,559 to 1,751, and the flow
40 minutes on two threads before it timed out (`flow_ci_timeout.md`).

## Revision X: the sparse map and the shared cores

Failure: a fresh-clone `.ci/run` of the landed main on 8 cores ran 159
minutes and 13.4 CPU-hours. signoff started blocks, lane and dl at all
their corners at once, and each bench's own workers put 23 ngspice runs on
the 8 cores; the lane bench at ff and the logic bench were cut by their
time-outs, and the flow, started when a slot freed, routed on one thread.

Cause, beyond the maps above: every CPU second grows with the load. One run
of `benches/dl_map.sp` (ss, codes 250 to 255) took 30.6 CPU s alone, 31 to
38 s with four copies beside it and 44 to 55 s with eight, so eight
simulations at once on this machine's 8 cores cost about 1.6 times the CPU
of one. At a load of 23 it was about three times.

What was built:

- One pool of cores for every simulation (`wendqs/cores.py`): each ngspice,
  Icarus and flow stage holds a lock file of a pool the size of the machine
  while it runs, so the benches that signoff starts side by side, the faults'
  copies and the other configurations never run more simulations than there
  are cores. Runs are served in the order they asked. A multi-threaded flow
  stage and the logic bench take their cores whole: at the head of the queue
  they wait until they hold them all.
- The sparse delay map (46 codes in four runs, `doc/model.md`): 285 CPU s at
  ss against 966 s for every code (`doc/notes/sparse_delay_map.md`).
- dl: every code at ss only; codes 0 and 255 at ff (35 CPU s against about
  1,000); the ff map is `make dl-ff`.
- The decision instants in a probe and one sweep (was a probe and two
  sweeps): 188 CPU s at tt against 276, the figures within 0.7 ps.
- The end-to-end runs at codes 0 and 255 (was 0, 128 and 255): four whole-lane
  runs in blocks and two in lane, each about 130 CPU s.
- The logic bench's cases four at a time, the flow's routing on four threads
  with one pin-access pass fewer (`doc/notes/flow_threads_cpu.md`).
- The configurations side by side in `.ci/run`, which prints the peak load and
  a 2-core estimate.

| run | wall | CPU | peak load |
|---|---|---|---|
| fresh clone of the landed main | 159 min | 13.4 h | 23 |
| `.ci/run` of ac7ddf8 (fresh clone, empty HOME) | 59 min | 4.27 h | 8.4 |
| `.ci/run` of 80c0351 (fresh clone, empty HOME) | 47.4 min | 4.70 h | 8.73 |
| `.ci/run` of 8d14513, the landed main (fresh clone, empty HOME) | 67.1 min | 6.64 h | 9.75 |
| `.ci/run` of c346abc (fresh clone, empty HOME) | 73.5 min | 8.54 h | 10.11 |
| `.ci/run` of 8f171f8 (fresh clone, empty HOME; only bench minutes, tests and docs changed since c346abc) | 81.2 min | 9.30 h | 10.88 |
| `.ci/run` of 58ab307 (fresh clone, empty HOME; the logic on three clocks, the coarse crossing scan) | 72.9 min | 8.50 h | 10.57 |

In the run of ac7ddf8 the flow's routing still got one core of the busy pool
and ran 30 minutes alone after every other bench had ended, and the logic
bench took 22 minutes of wall for 382 CPU s; whole takes mend both. In the
run of 80c0351 (whole takes, but the pool's free cores raced for rather than
queued) one sampler sample waited so long for its core that it was cut at 10
minutes; the queue mends that. By configuration in that run: wendqs 14,577 CPU s, delay_line
187, crossed 156, build 394, tests 41. Within wendqs at tt, ss and ff: blocks
1,256 / 1,137 / 1,393, lane 1,396 / 1,275 / 1,489, dl 1,108 at ss and 35 at
ff, the sampler's 20 samples about 1,000, logic 382, the flow about 2,500,
the three faults about 1,700.

The budget of 3.5 CPU-hours is still missed. Even at the CPU that each run
takes alone, the benches as they stand come to about 11,000 CPU s (about 3.1
hours) before the load adds its share. Most of it is what every corner of
blocks and lane must simulate (about 7,000: six whole-lane end-to-end runs, two
decision-instant sweeps and two sparse maps a corner, and three transistor
lanes), dl's every code at ss and the same again for the dl_step fault (about
2,000), and the flow (about 2,000). The ways left are beyond these benches:
fewer whole-lane runs (an end-to-end run at one code, which drops the check of
the map's range against the lane), a smaller pool than the machine's cores
(less CPU a run, more wall), or a cheaper line to simulate.

## The same work, a slower machine: the run of 8d14513

The landed main (8d14513) ran `.ci/run` in a fresh clone with an empty HOME
on 2026-12-21 in 67.1 minutes and 23,914 CPU s (6.64 CPU-hours), peak load
9.75, with every figure of the run of 80c0351 unchanged (all rows but
`flow_setup` met, the goal met, three faults caught). Its stages: build 296 s
of wall and 416 CPU s, tests 50 and 49, `signoff/crossed.toml` 258 and 245,
`signoff/delay_line.toml` 164 and 337, `signoff/wendqs.toml` 3,678 and 22,866
(spec 2,696 s of wall, faults 981 s). By bench, in CPU s: `blocks` 1,782 /
1,758 / 1,948 at tt / ss / ff, `lane` 1,872 / 1,885 / 1,984, `dl` 1,682 at
ss and 67 at ff, the sampler's 20 samples 61 to 90 each (1,498), `logic` 404,
the flow 3,259 (detailed routing 2,312 on four threads), and the faults
3,091 (`dl_fine_reversed`, dl at ss), 750 (`train2d_slip`) and 736
(`segment_b_complement`, the edge runs at three corners). The sparse map
took 600 to 700 CPU s a bench and corner, against 285 at ss on a quiet
machine (`sparse_delay_map.md`).

Cause: the machine ran slower that hour, and by an amount that changes from
hour to hour. One fixed deck (`benches/dl_map.sp` at ss, codes 250 to 255,
112 ns), run alone on the idle machine after that CI run, took 130, 84 and
101 CPU s within 40 minutes, and a fixed Python loop took 1.63 to 1.82 s.
Beside copies of itself, the same deck took:

| copies at once | CPU s each | against one alone | runs' worth of work a second |
|---|---|---|---|
| 1 | 84 | 1.00 | 1.0 |
| 2 | 81 | 0.97 | 2.0 |
| 4 | 91 to 98 | 1.13 | 3.5 |
| 6 | 106 to 111 | 1.30 | 4.6 |
| 8 | 130 to 132 | 1.57 | 5.1 |

So eight simulations at once cost 1.57 times the CPU of one, six 1.30
times, and the eighth core adds little work done. On that run's machine
the benches' work is about 16,000 CPU s before the load adds its share,
well over the 12,600 of the budget.

Attempts in this round:

4. A smaller pool than the cores (six of eight): from the table, about 17 %
   less CPU for about 10 % less work a second. On the run of 8d14513 that
   is still about 19,800 CPU s, and its wall would pass 60 minutes. Not
   taken.
5. The extraction's smallest capacitors left out (`ext2spice`'s threshold,
   tried by filtering the merged netlist: the 2,227 of 3,358 capacitors
   under 0.1 fF): 22 % less CPU in the deck above, but the delay at code 250
   moved by 72 ps (1.5 %), more than the map's largest step. Not taken.
6. Wall, not CPU: the lane bench's runs go ahead of the other benches'
   single runs in the pool's queue (`WENDQS_LEAD`, set by `wendqs.lane`),
   since its chain (block runs, training, one transistor run of about ten
   minutes) is the longest of the spec stage; the every-code map of `dl`
   runs in eight runs (its ss figures the same: step 9.6 ps, smallest -5.7
   ps, range 2.414 UI, duty error -36.9 ps at code 254, the sparse model's
   error 3.53 ps; 7 % more simulated time for the extra warm-ups), so that
   the `dl_fine_reversed` fault, alone at the end, uses the free cores; the
   Liberty corners side by side. Measured by the run of c346abc in the table
   above: 73.5 minutes and 30,731 CPU s (8.54 CPU-hours), on a slower hour
   again: the two configurations that these changes do not touch took 1.4 to
   1.6 times the CPU of the run of 8d14513 (`signoff/crossed.toml` 384
   against 245 CPU s, `signoff/delay_line.toml` 469 against 337), and the
   benches of `signoff/wendqs.toml` about 1.4 times (`blocks` 2,532 / 2,493
   / 2,726 at tt / ss / ff, `lane` 2,149 / 2,071 / 2,378, `dl` 2,940 at ss
   and 107 at ff, the sampler's samples 93 to 131 each, `logic` 621, the
   flow 4,090), with every figure the same. The lane benches ended 30.0,
   30.7 and 34.5 minutes into the signoff stage (42.5 to 44.7 before) and
   the blocks benches last, at 54.6 to 56.9 minutes; the spec stage took
   3,430 s (2,696 before) and the faults 648 s (981 before; the
   `dl_fine_reversed` fault's dl 10.0 minutes against 15.5). Scaled by the
   untouched configurations' 1.5, the run comes to about 20,500 CPU s and 49
   minutes at the earlier hour's speed. The faults' stage is shorter;
   whether the lane's lead shortens the spec stage is within the machine's
   drift and is not shown, and the blocks benches now wait behind the lanes
   (55 to 57 minutes of wall against their 75, raised to 90).

What would meet the budget is less simulation, not a different schedule:
the end-to-end runs at one code (dropping the check of the map's range
against the lane), a delay line with fewer switched units to simulate, or
the transistor lane's DQ path left out of the runs that only time the strobe.
Each changes what a bench checks, so each is for the plan to decide; until
then `ci_cpu_budget` stays on `signoff/pending` with the run's figure.

The run of 8f171f8 ended as that of c346abc (the same verdicts and figures,
no bench cut by its time-out) on a slower hour again: `signoff/crossed.toml`
took 495 CPU s (245 in the run of 8d14513) and `signoff/wendqs.toml` 31,663.

The run of 58ab307 (the logic's control on the word clock, with the coarse
crossing scan of step 2) ended with all three configurations SIGNOFF PASS,
every row met, on an hour like that of c346abc (`signoff/crossed.toml` 407
CPU s): 72.9 minutes and 30,583 CPU s. By bench, in CPU s: `blocks` 2,359 /
2,232 / 2,596 at tt / ss / ff, `lane` 2,481 / 2,391 / 2,690, `dl` 3,090 at
ss and 119 at ff, the sampler's 20 samples 2,002, `logic` 517 (621 in the
run of c346abc, with every code scanned), the flow 4,419, and the faults'
stage 541 s of wall (`dl_fine_reversed` 2,968 CPU s, `train2d_slip` 549).
The training on the model takes 8 to 29 CPU s a bench and corner. The
logic's change leaves the cost where it was: the budget is still missed by
the benches' simulations of the extracted line and the whole lane.

## Revision T: comparing machines

Failure: the fresh-clone run of 067ad0f at review T took 24 minutes and
2.71 CPU-hours on 8 cores (peak load 8.4), and the run of 58ab307 recorded
above, with the same benches, 72.9 minutes and 8.50 CPU-hours. By bench, in
CPU s at tt / ss / ff, the review's run gave `blocks` 718 / 702 / 835, `lane`
829 / 761 / 885, `dl` 866 at ss and 38 at ff, `logic` 192 and the flow 1,596.
This note named only the slower run, and nothing in CI's output told a slower
machine from heavier work.

Cause: the machines that run CI differ by 2.5 to 3.5 times in speed, bench by
bench, and one machine drifts by up to 1.5 times from hour to hour (above).

Fix: `.ci/run` times one fixed deck (`benches/reference.sp`, a ring of 41 kit
inverters with a fan-out of three each, 16 ns at tt, about a minute) alone on
the pool, after the tests and before the sign-off stage, and prints the total
CPU also in units of that deck. The budget stays 3.5 CPU-hours on the run's
own machine; runs on different machines compare in deck units. A change to
the deck rescales every figure quoted in its units, so it stays fixed.

A fresh-clone run of 067ad0f on this machine, started before the deck existed,
shared the pool with other work after its first half hour and was stopped
there: its `lane` bench had taken 1,963 / 1,835 / 2,136 CPU s at tt / ss / ff,
`logic` 464 and `dl` at ff 90, so this machine ran 2.4 to 2.7 times slower
than the review's on the same benches.

| run | wall | CPU | reference deck alone | CPU in deck units | peak load |
|---|---|---|---|---|---|
| `.ci/run` of 067ad0f at review T (fresh clone, empty HOME) | 24 min | 2.71 h | not run (predates the deck) | about 460 to 510 (estimate below) | 8.4 |
| `.ci/run` of e6dfb63 (fresh clone, empty HOME) | 63.1 min | 7.49 h | 50.3 CPU s | 536 | 10.60 |
| `.ci/run` of 482b7cc (fresh clone, empty HOME) | 68.4 min | 8.06 h | 43.5 CPU s | 666 | 10.84 |
| `.ci/run` of cc7dfe5 (fresh clone, empty HOME) | 37.4 min | 4.06 h | 28.3 CPU s | 516 | 8.49 |
| `.ci/run` of 1ab4cc8 (fresh clone, empty HOME) | 35.8 min | 3.95 h | 31.8 CPU s | 447 | 8.50 |

The estimate for the review's run takes this machine's deck (50.3 CPU s)
over the 2.4 to 2.7 times by which its `lane` bench ran slower here, so a
deck of 19 to 21 CPU s there; no deck was run on that machine.

In the run of e6dfb63 (revision T: the drain of a stale answer, the settle to
the oldest decision, `en_b` loaded at a code change, the crossings bounded,
the neighbours lined up, the reference deck) every row was met and the three
faults caught, and `signoff/wendqs.toml` ended SIGNOFF FAIL on one goal that
named a bench figure where a goal takes a row's (mended in 482b7cc). By
bench, in CPU s: `blocks` 2,029 / 1,968 / 2,274 at tt / ss / ff, `lane` 2,237
/ 2,109 / 2,423, `dl` 2,791 at ss and 91 at ff, the sampler's 20 samples
1,792, `logic` 452 and the flow 3,650; the faults' stage took 503 s of wall.
On this machine the budget of 3.5 CPU-hours is 250 reference decks, and the
work of revision T is about 536. With the estimated deck of 19 to 21 CPU s
of the review's machine, the same work would be about 2.8 to 3.1 CPU-hours
there (an estimate), within the budget. `ci_cpu_budget` stays on
`signoff/pending` with this machine's run: the budget is judged on the
run's own machine.

The run of 482b7cc, an hour later and with the same simulations (every
figure of every bench equal to the run of e6dfb63), ended with all three
configurations SIGNOFF PASS in 68.4 minutes and 29,005 CPU s. By bench, in
CPU s: `blocks` 2,310 / 2,071 / 2,566, `lane` 2,145 / 2,230 / 2,437, `dl`
2,839 at ss and 103 at ff, the sampler 2,038, `logic` 475, the flow 3,839;
the faults' stage took 637 s of wall. Its deck took 43.5 CPU s alone, 14 %
less than in the run before, while the whole run took 8 % more CPU, so the
two runs came to 536 and 666 decks, 24 % apart for the same work. The
deck runs on an idle machine, while the sign-off stage's CPU also grows with
the load of eight runs at once (the table above), so a run's figure in deck
units is good to about a quarter. That still tells a machine 2.4 times slower
from heavier work, which is what the deck is for.

The run of cc7dfe5 (with the Liberty configuration, the samplers'
noise, the strobe's crosstalk runs, the retraining cases and the
`sampler_sf_cold` bench added) took 37.4 minutes and 14,614 CPU s, with its
deck at 28.3 CPU s alone, a faster hour than any before. In deck units it
came to 516, against 666 for 482b7cc with less work, which is the quarter's
scatter again. On this hour the budget of 3.5 CPU-hours is 445 decks, and the
run stayed 16 % over it.
