# lane: a delay-code jump with the strobe running gives short clock cycles

**Seen.** `make codestep` (`wendqs/codestep.py`, the whole lane at tt on the
schematic, codes 70, 255, 70, 0, 255, 17, 200, 70 in 4.5 ns slots, strobe
running) measured a 39 ps high pulse on cks and two ck250 periods under
3.9 ns, the shortest 2.83 ns (the longest 5.37 ns).  The design review's case S5
predicted it.

**Cause.** A code jump moves the delay line's output phase by up to its whole
range (about 1.4 ns at tt) within one strobe period.  A jump to a shorter
delay cuts the pulse in flight and pulls the next edges in, so the divider
behind it gives ck250 a cycle shorter by the same amount.  This is inherent
in changing the code while the strobe runs; no sizing of the delay line
removes it.

**Fix.** `seq` holds the ck250 checkers and counters in reset from before
each code change until the point has settled (64 ns), and the toggle
handshake that carries each count stays out of that reset, so a runt or a
short ck250 cycle never reaches a count that is read.  Framing runs after the
last change.  The logic bench checks it with a runt and an extra divider count
at every code change (no count corrupted) and with counts that differ from
point to point, each read at its own point.
