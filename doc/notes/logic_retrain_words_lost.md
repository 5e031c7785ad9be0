# logic: a second start in run lost the last words in flight

**Seen.** The logic bench's two retraining cases send words after the first
training, write CTRL bit 0 while the words go, and send words again after the
second training. On the RTL of commit 74a6581 (`python -m wendqs.logic --only
retraining` with the new cases) both failed before the window. The last 3 of
the 399 words taken before the start never reached `rx_word` in the
undisturbed case, and the last 4 of 863 after the drift of +116 ps. Both
second trainings ended TRAINED.

**Cause.** `seq` left run at the first `cw` edge after the command. `tx_ready`
fell there, which is right, but `run` towards `ck250` fell at the same edge,
and the reset step raised `deser_rst` and dropped `en_rx` a cycle later. A
word takes 62 to 70 ns from `tx_word` to `rx_word` on the bench (the TX
gearbox, the serialiser's 16 ns, the channel, the deserialiser and the RX
gearbox), so the words taken in the last 8 or so cycles were still in the
lane when `rx_valid` fell and the deserialiser stopped.

**Fix.** A command in run (a start or framing alone) now enters a drain
state, `SQ_DRAIN`, for 32 `cw` cycles (256 ns). `tx_ready` falls at once,
the lane settings stay as in run, and `run` towards `ck250`, now a register,
stays high for the first 28 cycles (224 ns, about three times the bench's
latency). It falls 4 cycles before the reset step, so that `rx_valid` falls
while `ck250` still runs. The command then starts as before. Both cases now
pass: every word taken before the start and after the second training comes
out equal and in order.

Because of the drain, `done` stays high for 32 cycles longer after a
command. The bench's register test and its framing-at-each-latency case
wait for `done` to fall before they look at the result.
