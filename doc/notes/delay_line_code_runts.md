# delay_line: a code change could launch a runt down the line

Failure: switching a group of units on while its node is high shares the node's charge with
the empty units; with 8-11 units the node dropped by about 0.6 V, enough to start the next
stage. In a sweep that changed codes on the fly the 191->192 step read +75 ps and 192->193
-63 ps (the runt ran just ahead of the measured edge); in the lane an extra clock edge would
reach the samplers and the deser's dividers.

Fix: each code input reaches the unit gates through an on-block res_high_po of about 3 kohm
(W=1 L=7), so with the unit gates a code edge takes about 0.3 ns and the stage current keeps
the node up; the complements for the units' P halves come from inverters sized for their load
(6/2.4 um for code7 down to 0.84/0.42 um). benches/dl.sp measures each code on the first strobe
edge at least 1 ns after the change. The RX logic should still ignore the deser for a few
strobe periods after it changes the delay code.
