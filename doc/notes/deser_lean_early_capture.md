# deser (lean): the S1 bit was captured too early (setup margin 160 ps)

**Seen.** With the slot and word latches closed by nk (= !ck) through the enable
gate's pull-up, decision delays of 475 ps lost bits at tt, ss and ff (450 ps passed): 150 to
175 ps beyond the 300 ps maximum, where the design review asks for 220.  The slot
had 90 ps between d1b arriving and its hvt pull-up being shut, and stored 0.7 to
0.8 V.  A first attempt to centre the capture put 130 ps of delay on d1; that
moves d1 later against the same edge and failed at 300 ps (a sign slip).

**Cause.** d1 is valid at the slots from 200 ps before to 610 ps after ck rises
(decision delay 110 to 300 ps), but the latches closed one gate after ck rose.

**Fix.** No nk pull-up in the enable gate: the state's end (one Johnson bit per
cycle) pulls the enable high, so the latches close as the counter moves, 225 to
370 ps after ck rises; nk stays in the pull-down stack to stop early opening.
Window now -150 to 600 ps (tt), -50 to 650 ps (ss), -100 to 600 ps (ff).
