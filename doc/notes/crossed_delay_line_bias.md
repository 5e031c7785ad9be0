# delay_line: the starve bias follows mobility and resistor corner apart

Failure (`make crossed`, `benches/dl.sp`, schematic): at ss_cold and ff_rchigh the strobe
pulse dies inside the line, and the sweep loses its edges from code 38 and code 101 on (its
measures end "out of interval"). At ff_hot_low and ss_rclow the line works, but its range is 861 ps
(1.72 UI) and 926 ps (1.85 UI) against the 2.0 UI target. The locked corners give 1244 to
1426 ps.

Cause: the starve current comes from the constant-gm core (MB1 to MB4 with R1, a 4.35 um
res_high_po), whose current goes as 1/(mu R^2). Electron mobility falls as the junction
warms, and R1 moves with the resistor corner. The locked corners pair 125 C with high R and
-40 C with low R, so the two terms cancel and the block's static current stays within
1.25 to 1.35 mA. The crossed corners add them. Static current with the strobe stopped
(scratch runs of the line alone with 60 fF a side, code held fixed):

| corner | tt | ss | ff | ss_cold | ff_rchigh | ff_hot_low | ss_rclow |
|---|---|---|---|---|---|---|---|
| static current (mA) | 1.27 | 1.35 | 1.25 | 0.74 | 0.82 | 2.11 | 2.19 |
| code 255, out pulses in 20 ns | 20 | 20 | 20 | 0 | 0 | 20 | 20 |

At ss_cold and ff_rchigh the current is 35 to 42 % below tt while the MIM units are high, so
a loaded node takes 400 to 425 ps to rise from 10 to 90 % (240 to 280 ps at tt, ss and ff)
and no longer finishes inside the 500 ps half period. The pulse shrinks stage by stage and
dies. With the code held fixed, ss_cold still passes every pulse at code 31 and none from
code 47 up, and ff_rchigh passes them at code 95 and none at 127. At ff_hot_low and
ss_rclow the current is about 70 % above tt while the MIM is low, so each unit adds less
delay and the range falls short.

A larger core current alone does not fix it. In a scratch copy with R1 shortened to 2.6 um
(ss_cold) and 2.9 um (ff_rchigh), static current 1.34 and 1.29 mA, code 255 passes every
pulse, while 3.3 and 3.5 um (1.01 and 1.05 mA) still lose them. The same 2.9 um R1 at
ff_hot_low raises the current to 3.61 mA and cuts the range there from 869 to 720 ps
(1.44 UI, by codes 0 and 255 held fixed), so one resistor value cannot serve both ends.

Fix (proposed, neither made nor simulated): set the starve current from the strobe and a MIM
unit instead of from mu and R. A MIM reference capacitor, charged to VDD and emptied into
the core's diode once a strobe period, gives a mean current of f C VDD. A current-starved
node's delay goes as C VDD / I, so each unit's delay then depends on the ratio of two MIM
capacitors and on the strobe period only. The existing 900 um2 MIM on vbn and vbq is there
to filter the ripple. The reference needs the strobe running, so the bias step of the
training sequence must come after the strobe starts, and a small floor current from the
present core keeps the line alive before that. A delay-locked replica of a few loaded stages
would do the same at more cost. Any change must be checked at all seven corners with
`benches/dl.sp` and `make crossed`.
