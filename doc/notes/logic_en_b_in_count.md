# logic: a CTRL write moved en_b inside a count

**Seen.** The logic bench's case that writes CTRL all through a training
(60 writes, each at a different cycle after a point's code change) found
`en_b` changing inside 28 counts on the RTL of commit 067ad0f, and a count
whose oldest decision came 3.2 ns after the change at the lane.

**Cause.** `en_b` went from CTRL straight to its pin, so a write landed
whenever the register port took it, counts included. No SETTLE value helps a
write in the last cycle of a hold.

**Fix.** `seq` loads `en_b` into its pin register only at a point's code
change and in its reset step, with the other settings. SETTLE is clamped to
10, its least value that keeps 64 ns to the oldest decision of a count. The
same case now shows no setting change inside a count, and SETTLE written 0
reads back 10.
