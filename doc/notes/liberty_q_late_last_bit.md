# Liberty: q7's arc was early, because S1's last bit reaches the word latch late

Failure: the Liberty view's q arcs came before the macro's own edges. On the transistor lane
(long route, the logic's codes, 40 fF on every q and 50 fF on ck250), q7 rose up to 203.5 ps
after ck250 fell at tt, 259.8 ps at ss and 171.6 ps at ff, against the view's 138.3, 158.2
and 122.4 ps at 40 fF. The lane runs of the CI run of 5b465d2 (5 fF on each q), read again
from their waveforms, show the same at the lane's own load: q7 rose up to 59.1, 94.4 and
41.4 ps after ck250 fell, against the view's -4.1, -3.9 and -7.8 ps at 5 fF, and q7 fell up
to 28.1 ps after it at ss against -44.9 ps. The other pins agreed with the view (q6 falling
at ss: 25.2 ps in the lane, 25.5 ps in the view). The flow's input delay for q (0.232 ns at
most, ss) came from the same tables, so it was short too.

Cause: deser's word latch opens as cks falls in the word's last cycle, and it takes the
word's last bit straight from S1, which decides that bit on cksb's rise, the same instant.
S1's output rises 230 to 294 ps after cksb in the lane at tt and ss (159 to 240 ps when it
falls), so q7 settles only after it, while ck250 falls 307 to 400 ps after cks from the
same edge. The characterisation drove deser's d0 and d1 through 1 kohm, each changing once a
word, early in it, so q7's input never moved while the latch was open. The deser bench's
decision delays (110 and 300 ps) check that every word is right, not when q settles.

q7 can also cross twice in a word: the opening latch passes S1's earlier bit (the word's
sixth) before its last one. At tt and 2 fF it crossed 31 and 11 ps before ck250 fell.

Fix (characterisation; the circuit is unchanged):
- `benches/liberty/deser_q.sp` drives deser from two samplers as `spice/rx.sp` connects
  them, with its wire estimates, and PRBS7 at dq_in (about 30 words). A pin's arc is its
  latest settled edge, the last crossing near each ck250 fall, and the view writes q's
  earliest crossing apart (`q_earliest_delay`), which the flow takes for q's least input
  delay.
- The view's drive bounds the lane's: dq_in 250 mV either side of the taps (half the least
  eye height that the specification allows at the sampler), cksb rising through a 150 ps
  ramp (the lane's 30 to 70 % is 35 to 54 ps), cks through a 40 ps ramp so that ck250 falls
  early, and cksb's rise with cks's fall (the lane's comes 3 to 7 ps ahead).
- The row `q_view_margin` (`signoff/liberty.toml`, bench `q_stream`) runs the same circuit
  with the lane's drive (rail to rail, taps 20 mV below VDD/2, the lane's strobe slews) and
  40 fF at each corner, and holds every pin's latest edge to the view.

Attempts:
1. Rail-to-rail PRBS7 with the old 40 ps clock ramps: q7 rose up to 204.5 ps at tt and 249.6
   ps at ss, short of the lane's 259.8 ps. The lane's cksb edges are two to three times
   slower than those ramps, and a slow edge slows S1. Not used.
2. The first stream measurement refused a pin that crossed twice near a fall; q7 does (above).
   It now takes the last crossing as the settled edge and keeps the first as the earliest.
3. The bound above: q7 rising up to 218.3, 270.4 and 178.5 ps at 40 fF (tt, ss, ff), and
   75.5, 106.8 and 48.2 ps at 5 fF, which bounds the lane's rises at both loads (the margin
   at ff is the smallest: 7 ps at either load). The falls are closer: q7 falling at ss and
   5 fF, 28.1 ps in the lane against 28.6 ps in the view; at ss and 40 fF the lane's latest
   fall of any pin (232.6 ps) is 0.3 ps after the view's latest (232.3 ps, q6). q0 to q6 do
   not depend on the samplers' drive, so no drive makes the view later there; the row allows
   2 ps for them.

A circuit that gave q7's stage a full half cycle of setup (S1's last bit retimed before the
word latch opens, or the latch opened half a cycle later) would make q independent of S1's
decision time. It would move ck250's phase and the word's latency, on which every lane row
rests, so it was not tried.

CPU: the q runs take about 30 CPU s each where the old ones took 2.5, so `make liberty` went
from 306 to 768 CPU s of ngspice (this machine, the three corners side by side), and the row
adds about 30 CPU s a corner.
