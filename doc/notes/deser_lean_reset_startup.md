# deser (lean): ck250 rose during reset at ss

**Seen.** At ss the decision-delay sweep (`deser_window_tb.sp`) lost every word:
ck250 rose at 1.5 ns, inside reset, and the checker took that edge for word 1.

**Cause.** The TSPC flops reset only through x, which reaches q at the next
rising clock edge; the operating point at t = 0 left the counter in s3 with the
word latch's enable low, fighting the reset of the ck250 latch.  The reset was
not really asynchronous.

**Fix.** An nfet on each flop's q (rst) and on the ck250 latch node: the counter
is in s1 and ck250 high from power-up, with or without a clock.
