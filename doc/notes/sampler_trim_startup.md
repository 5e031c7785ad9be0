# Sampler bench: each point started with its reference 8 mV off

**Seen.** The sampler bench runs every trim point as a short transient that
starts from the operating point of its codes, so that the ladder and the tap
trees start settled instead of waiting for their RC. In the first version the
reference at the sampling instant started 6 to 9 mV below its tap and was
still 0.5 to 1 mV off after 30 ns (schematic, tt, no mismatch; both samplers
clocking at code 16, 1010 on the input). A 12 mV step between two codes needs
the decision to be right to well under a millivolt, so no point of the scan
could be trusted.

**Cause.** The operating point is taken with the strobes low, so both input
pairs are off and hold almost no channel charge. The first evaluation draws
that charge (about 10 to 15 fC) from each tap's MIM, and the ladder, which is
slow (a 1 uA step into a tap takes more than 40 ns to settle), replaces it
over 50 ns or more. In the lane the samplers never stop, so the taps never see
this start. Forcing the tap's voltage with `.ic` did not help: the operating
point then pushes current through the tree and disturbs the ladder, which
relaxes just as slowly.

**Fix.** Both parts are in `benches/sampler.sp` and `wendqs/sampler.py`.
- A 20 ps current pulse puts 15 fC on each tap 50 ps into the run, before the
  first strobe edge, and is zero afterwards. It leaves the reference within
  about 2.5 mV of its settled value from the second decision on. The charge
  that cancels the start exactly ranges from 7 to 20 fC with the code and the
  pattern, so one value is used and the rest is measured.
- Each point measures each reference's displacement, its mean over one strobe
  period about the decision less its tap's DC voltage. In steady state the
  mean equals the tap, because the sampler's ref pin carries no DC current.
  The next point adds the displacement to the input at that sampler's
  decision, so each decision is taken as against a settled reference. The
  offset searches subtract the displacement from what they applied. The
  bench prints the largest residual it saw as `reference_residual_max_mv`
  (2.3 to 2.7 mV over the 20 samples of the trim run).

A point then costs two strobe cycles (2.7 ns of simulation), against 60 ns or
more for a settled ladder.
