# Channel: ngspice returned a loss for a garbled route

**Failure.** Three broken copies of route_short.sp each gave a number from
`loss_db` instead of an error:
- a value `3.37zz`: ngspice reads it as 3.37 (the unknown suffix is dropped);
- an element line with no value (`Rv1 v_in v1n1`): ngspice prints a warning
  ("not a valid resistor instance line, ignored") and runs without it;
- couplings of 0.8 on both sides of the victim: ngspice says the inductive
  system "is not positive definite" and runs the non-physical circuit.
A node misspelt at one end (`v_inx`) also ran, as a line open at that end.

**Cause.** ngspice goes on after all of these; only its log tells, and not on
a line that starts with "Error".

**Fix.** `check_route` reads every route file before a run: one `.subckt` with
the six ports, only `R/L/C name n1 n2 value` with a plain positive number, `K`
lines between the file's own inductors with 0 < k < 1, every port used, no
node on one terminal only. The run is void when the log holds "ignored",
"not a valid", "unknown " or "not positive definite". Tests
`test_garbled_route_raises` and `test_ngspice_error_raises` keep each case.

**Also met.** ngspice-45 returns a single point for `ac lin 2 f1 f2` (three or
more points are right). The sweep check in `ac_waves` caught it; a two-point
sweep now runs `lin 3` and drops the middle point (`test_two_point_sweep`).
