# logic bench: a one-code tolerance on the centre missed the centring fault

**Seen.** With `tests/faults/train2d_slip.patch` applied (the code one above
the middle of the edges), the check that the trained code lies within one code
of the reference's centre failed in only 3 of the bench's 39 trainings.

**Cause.** The reference's edges and the run's own edges differ by up to a code
each, because a code near an edge reads clean or not depending on the noise
drawn in its window. A one-code tolerance on the centre has to carry that
difference, and a one-code slip fits inside it most of the time.

**Fix.** Two checks were added. The code must be exactly the middle, rounded
down, of the common edges that the run itself reports (EDGE0, EDGE1, EDGE),
which catches the fault in every trained case (39 of 39). Over all trained
cases, the mean of the code less the reference's centre must lie within half a
code. It is -0.21 on the design (the rounding gives about -1/4) and +0.79 with
the fault.
