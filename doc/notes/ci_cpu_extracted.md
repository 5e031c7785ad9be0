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
