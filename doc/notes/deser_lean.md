# deser: the lean deserialiser

The lane simulates every block in ngspice, at a cost close to MOS instances times
time points.  The first cut of `xschem/deser.sch` (static master-slave flops:
two 4-bit shift registers, an 8-bit word register, a Johnson counter and a
ck250 flop) had 354 MOS.  The lean one has **155 MOS** (83 nfet_01v8,
51 pfet_01v8, 21 pfet_01v8_hvt) and four wire estimates, with the same ports,
function and timing conventions.

## What changed, and why

- **No shift registers, no word flops.** Each pair (d0r, d1) is written once,
  into one of three 2-bit slot latches (C2MOS, 4 MOS a bit) chosen by the
  counter state s0, s1, s2; the fourth pair goes straight into the 8-bit word
  latch, which opens in s3 and copies the slots at the same time.  Storage fell
  from 19 flops to 14 latches.  q0..q7 are driven by an inverter each (no port
  is a floating node).
- **d0 retiming** stays a latch open while ck is low, clocked from the pins
  (C2MOS, 4 MOS), behind a long-channel inverter that adds about 60 ps of hold:
  without it tt and ff failed at a decision delay of -100 ps (see below).
- **Counter:** a 2-bit Johnson counter of two TSPC flops (11 MOS each with an
  asynchronous reset of both x and q) on pkd, ckb through three inverters, so
  the counter moves on every rising edge of ck, two stages after nk = !ck.
- **Enables:** each slot's enable is pulled low through nk and the two state
  bits while ck is low in its state, and pulled high only by the state's own
  end (one Johnson bit changes per cycle).  The latches therefore close as the
  counter moves, 225 (ff), 280 (tt), 370 ps (ss) after ck rises, near the
  middle of d1's valid window, and nk only stops an early opening.
- **ck250** comes from a NAND set-reset latch, reset as the word latch opens
  (enWb) and set as slot B opens (enBb): it falls with q0..q7, rises 2 ns later,
  and rst holds it high.  q moves -45 to +25 ps from ck250's fall (q7, which
  takes d1 straight in, up to +170 ps with the 300 ps decision delay at ff).
- **Dynamic nodes:** at ss, 125 C a plain pfet leaks about 6 nA/um, enough to
  lift a floating 4 fF node by 1 V in 1 ns.  Every pfet that can charge a
  floating low node is hvt (leak about 3 pA/um).  Floats: slot and word latch
  outputs about 3.2 ns of every 4 ns (the longest); d0r, the TSPC nodes and the
  enable nodes at most 500 ps.  `deser_float_tb.sp` at ss: the held nodes move
  at most 53 mV over 2.95 ns of float and stay at their rails.

## Figures (benches/blocks/deser_tb.sp, 110 ps and 300 ps decision delays)

| | tt | ss | ff |
|---|---|---|---|
| errors / 96 bits, both delays | 0 | 0 | 0 |
| setup to ck250 rise, ps (min of both) | 1901 | 1961 | 1860 |
| hold after ck250 rise, ps | 1918 | 1903 | 1932 |
| q0 edge to ck250 fall, ps (first cut 4864 at tt) | 3803 | 3885 | 3745 |
| pin load ck / ckb / d0 / d1, fF (first cut 4.0 / 4.0 / 1.0 / 4.3) | 3.6 / 4.4 / 2.5 / 5.9 | 3.7 / 4.4 / 2.6 / 5.9 | 3.6 / 4.4 / 2.5 / 5.9 |
| power, uW (first cut 713 at tt) | 376 | 349 | 407 |

Word 1 now holds PRBS bits 4..11 (base bit 4); the latency is fixed from reset.

CPU of `deser_tb.sp` at tt (user seconds, the same runner and deck, one run
after the other): first cut 312 s, lean 79 s.

## Capture margins (benches/blocks/deser_window_tb.sp)

The decision delay td of both samplers swept in 50 ps steps (ck and ckb
shifted later to reach below zero); 0 errors over 48 bits inside:

| corner | passes | fails | hold beyond 110 ps | setup beyond 300 ps |
|---|---|---|---|---|
| tt | -150 .. 600 ps | -200, 650 | >= 260 ps | >= 300 ps |
| ss | -50 .. 650 ps | -100, 700 | >= 160 ps | >= 350 ps |
| ff | -100 .. 600 ps | -150, 650 | >= 210 ps | >= 300 ps |

The setup side ends at the d1 capture.  Which capture ends the hold side was
not isolated; without the d0 input inverter tt and ff already failed at -100 ps.
The one race by construction: nk is below 0.3 V 45 (ff), 60 (tt), 75 ps (ss) before the
counter starts to move.

Not covered: before the first word after power-up, and with the strobe
stopped, the latch nodes are undefined (q may sit mid-rail).  Design failures
met on the way: `deser_lean_ck250_skew.md`, `deser_lean_early_capture.md`,
`deser_lean_counter_race.md`, `deser_lean_reset_startup.md`.
