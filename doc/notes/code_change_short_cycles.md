# lane: a delay-code jump with the strobe running gives short clock cycles

**Seen.** `make codestep` (`wendqs/codestep.py`, the whole lane at tt on the
schematic, codes 70, 255, 70, 0, 255, 17, 200, 70 in 4.5 ns slots, strobe
running) measured a 39 ps high pulse on cks and two ck250 periods under
3.9 ns, the shortest 2.83 ns (the longest 5.37 ns).  The plan's second review
(S5) predicted it.

**Cause.** A code jump moves the delay line's output phase by up to its whole
range (about 1.4 ns at tt) within one strobe period.  A jump to a shorter
delay cuts the pulse in flight and pulls the next edges in, so the divider
behind it gives ck250 a cycle shorter by the same amount.  This is inherent
in changing the code while the strobe runs; no sizing of the delay line
removes it.

**Fix (not built yet).** The training sequencer holds the ck250 logic in
reset from before each code change until the delay line has settled, and
re-frames the deserialiser after the last change; the logic bench checks it.
Until the logic exists the case stays on `signoff/pending` as
`review_code_change_clock`.
