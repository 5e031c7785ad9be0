# logic: a request left open by a lost strobe ended every later training in NO_CLOCK

**Seen.** The logic bench's case that stops the strobe while a point waits
for its answer, trains again without the strobe, and trains once more after
the strobe is back ended the last training in NO_CLOCK at codes 0, 16 and 16
on the RTL of commit 067ad0f (`python -m wendqs.logic` on a copy of that RTL
with the new bench). It should have trained to the codes of the undisturbed
training before it (104, 20 and 20).

**Cause.** The point timed out with its request still open, and `hold` was
low. The training without the strobe raised `hold` in the reset step and
ended in the clock check with `hold` still high. With the strobe back,
`hold` kept `rx_meter`'s counters in reset, so `answer_ready` stayed 0 and
the old request was never answered. The first point of every later training
found the acknowledge unequal to the request and ended in NO_CLOCK, until
`rst_n`.

**Fix.** When a point finds the acknowledge unequal to the request, `seq`
releases the counters at the settings in force, waits for the stale answer
with the timer of an answer (half the window in force plus the margin of
SETTLE), drops it and then takes the point. Only an answer that never comes
is a time-out. The same case now ends TRAINED with the undisturbed codes.
