# delay_line: the second design, stage by stage

The first design (35 starved stages loaded in place, 271 MIM units grouped per
node behind one transmission gate each) could not be mended in place: its steps
at the carries depended on how a loaded node slowed the next stage's input
(delay_line_carry_steps.md), its duty error grew with the load of the last
node, and each group's gate was sized alike for 1 or 9 units, so the groups'
RC differed ninefold. The second design gives every stage a restoring
inverter pair behind its loaded node, gives every MIM unit its own gate, and
spreads the code bits over all stages (spice/delay_line.sp): first 32 stages
of 8 units, now 16 stages of 16 units. The runs below
are scratch runs of the line alone with 60 fF a side (codes held from the
operating point, the 14th strobe edge measured), unless a bench is named.

## Attempt 1: one restoring inverter, halves split by an inverter

Failure: at code 0 the pulse died by stage 7 (tt). Within a half every loaded
node moved the same way, so each stage's rise/fall difference added up over
16 stages instead of cancelling stage by stage. The starve current was also
86 uA, so a stage took 154 ps.

Fix: three inversions a stage (the starved one and two restoring inverters),
so the loaded nodes alternate, and the small bits go to both stages of a pair.
Starve devices 2.5 times the bias diodes.

## Attempt 2: duty error from the output stage

Failure: out's high time was 18 to 40 ps short of the input's at tt, ss and ff
while every stage output was within 3 ps. The inverter b = not(s) fought a
weak cross pair with a = tg(s) and drove the out inverter's 24 um of gate, so
its rise and fall differed by 13 ps, varying by corner.

Fix: the a/b cross pair is gone, XMIN is 2.95 um and the output NMOS 8 um.
Sweeping XMIN (2, 2.5, 3, 3.5 um) with the gate at 1x and 1.5x moved the duty
error by about 25 ps per um; at 2.95 um the schematic reads within 5.5 ps at
codes 0 and 255 at tt, ss and ff.

## Attempt 3: the extracted line

Failure: the first extraction added 11 fF of wire to each loaded node, 7 fF to
each stage output and 33 fF to each starve node, so the insertion delay rose
from 3.0 to 4.9 ns at tt and the range from 3.3 to 4.3 UI. At code 255 the
heavier nodes shrank the pulse stage by stage: out's high time was 38 ps short
(stage outputs -4 ps at y8, -21 ps at y24, -44 ps at s).

Fix: the bias copies 1.5 times more current into both starve diodes (XMB5 and
XMB7, m = 6). The extracted line then reads duty errors of -0.7 / 0.8 / 2.3 ps
at code 0 and -4.5 / 2.7 / -0.1 ps at code 255 (tt / ss / ff) and a range of
3.16 / 3.69 / 2.64 UI. With equal NMOS and PMOS starve currents (XMB7 m = 4)
the ss code-255 duty error rose to 13 ps, so the PMOS side keeps 1.5 times the
NMOS current.

## Attempt 4: 16 stages for the simulation's sake

Failure: the 32-stage line, extracted, simulated at 0.26 ns a second, and its
insertion delay of 3.7 to 5.9 ns made every code of the on-the-fly sweeps
cost that much simulated time. The `dl` bench alone would have taken about
2 CPU-hours a corner, and the delay map of the `blocks` bench as much again.

Fix: 16 stages of 16 units, each stage's units in five groups (8 on code7,
4 on code6, 2 on code5, 1 on code4, 1 on a small bit), a group's gates and
plates in parallel. Every unit keeps its own gate in the layout, so the RC of
a unit is unchanged; the extracted netlist merges a group into one device
(delay_line_extracted_cpu.md). The schematic then reads ranges of 2.31 /
2.99 / 2.06 UI and duty errors within 8 ps at codes 0 and 255 (tt / ss / ff),
insertion 1.6 / 2.0 / 1.3 ns, and a strobe-rate current of 2.7 to 4.9 mA. A
node carries up to 16 units, so its ramp is about 1.4 times the 32-stage
line's, still well inside a half period.

## Attempt 5: the 16-stage line extracted at ss

Failure: extracted, the 16-stage line lost its pulse at ss from code 239 up
(the duty error of out was 10 ps at code 127, 44 ps at 191 and 136 ps at 223),
and at tt from code 255. A loaded node took 335 ps to rise from 10 to 90 %:
near the top the PMOS switch, not the starve device, set the current, and the
starve node sat within 0.1 V of VDD. Changing the PMOS/NMOS bias ratio (XMB7
m = 4 to 10) or thinner unit gates did not help.

Fix: switches of 16/8 um (were 8/4) and the bias copied eight times (XMB5
m = 8). The extracted line then carries every code at tt, ss and ff (dl_ends:
range 2.34 / 2.42 / 2.05 UI, duty error at code 255 -22.6 / -38.2 / -11.6 ps),
so the duty target is met only on the schematic.

Also: the code drivers were sized for their gate loads (0.42 um NMOS on the
small bits), but each code line carries about 0.3 pF of wire once drawn, so a
code change took several ns to settle and the on-the-fly sweep read bits 3
and 4 at a fraction of their weight. Every driver is now 8/4 um.

## The lane on the bare schematic

Failure: with the bare schematic in the lane's benches (ranges 1.68 / 2.00 /
1.50 UI at tt / ss / ff), training ended NO_EYE at tt and ff on both routes
in CI: a run bounded on both sides needs about 1.95 UI.

Fix: the benches take the schematic with the drawn block's plate wiring as
estimated loads, 1.5 fF a unit (`make estimated`, `wendqs/estimate.py`),
which brings the range to about 2.2 / 2.35 / 2.04 UI at codes 0 and 255 in
scratch runs. The plain netlist stays the LVS schematic, because signoff's
LVS refuses ideal capacitors.

## Model bin

The start-up pull-up MS1 at L = 20 um stopped ngspice at ss (the model's bin
has a negative Pclm there). It is L = 8 um now, still far weaker than MS3.
