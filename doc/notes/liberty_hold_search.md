# Liberty: d0 to d3 hold against rising data moves with the search range

Failure: at tt, the hold of d0 to d3 against a rising data edge came out at -42.7 ps when the
bisection searched -0.6 to +0.4 ns and at -27.7 ps when it searched -0.3 to +0.2 ns. Every
other constraint agreed within 3.5 ps between the two ranges.

Cause, as far as it was followed: d0 to d3 are captured by transmission-gate latches that
close on c4 rising. For a data edge between about 28 and 49 ps ahead of c4 (between the hold
and the setup of rising data), the latch stores a partial level and the bit that comes out
on q depends on the exact offset, so pass or fail is not monotonic over that span. Bisection
then lands on whichever boundary its probes meet first.

Status: not fixed. The committed files come from the 0.5 ns range, which gives the later
(more pessimistic) of the two values. The characteriser does not yet probe each result a
second time, for example 30 % short of it, to show that the capture is monotonic there.
