# logic: the trim at the first code past a crossing could not flip

**Seen.** The first `make logic-sweep` (300 trainings) ended in NO_TRIM 8
times on good lanes. Seven were on the short route (ss at code-0 phases of
280 and 290 ps, tt at 480 ps, ff at 250, 290, 410 and 490 ps) and one on the
long route (ff at 490 ps). Earlier, the bench had seen one sampler's trim
move to the far side of the eye where the reference expected the near side
to flip.

**Cause.** The trim took the first code past each crossing, which can be
almost a whole step from it, while the trim belongs at the code nearest the
crossing. The room in the ladder was also smaller than the trim's bound
assumes. With rising edges 1.2 (long) to 1.3 (short) times faster than
falling ones, the crossing level of 1010 and 0101 sits 4 to 6 taps above
VDD/2. That leaves about 110 to 150 mV above it instead of 200 mV. At 21.1 mV/ps
(ff) the rising pattern then stays above the top tap once the code is more
than about 5 to 7 ps past the crossing. In every failing case the last code
before the crossing flipped with a wide margin.

**Fix.** At each crossing the trim tries the first code past it and then the
last code before it, one of which is the nearest. Only then does it go to the
crossing on the other side of the run, and only after that does it end in
NO_TRIM. A step straddled near its middle (the V5 case, 18.7 ps at ff) still
goes to the other side. The second sweep had no NO_TRIM. The bench judges a
trim at the code the run used. The tap must be within a code of the
reference's at that code, and an earlier candidate must flip by less than a
quarter either way at the ladder's ends for a later one to be accepted.
