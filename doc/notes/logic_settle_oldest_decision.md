# logic: counts used decisions sampled 43 ns after a setting changed

**Seen.** With each decision tagged with its sampling time in the
behavioural lane and the settings delayed by the 8 ns that the flow allows
them, the RTL of commit 067ad0f gave a least settle of 43.0 ns on the logic
bench's long-route case at tt, against 64 ns, in 324 of 335 counts.

**Cause.** The settle was counted from the settings' registers to the
opening of the count (at least 76 ns), but a count uses older decisions. The
first counted byte is checked against the two bytes before it, whose oldest
decision is sampled 14 ns before the count opens, which leaves about 55 ns at
the lane. The framing count was worse: it opened with the checkers' count on
words of the RX gearbox, which hold bytes taken up to five cycles earlier
and are not cleared by the hold, and its first word reached back 26 ns.

**Fix.** The settle runs from the change at the lane to the oldest decision
that a count uses. SETTLE is 10 cycles (from 8), 16 ns more a point. A
SETTLE of 9 with a fill of 5 `ck250` cycles (from 4) would keep 64 ns by
2 ns, but it was measured at the same 16 ns more a point, because each
answer reaches `cw` on its 8 ns grid, so the longer settle keeps 6 ns more.
The framing count opens 3 cycles after the checkers' count, so its words
reach no further back than their history. The same case gives 71.0 ns, and
the bench fails any case with a count under 64 ns.
