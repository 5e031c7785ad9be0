# Channel: first tests let three slips through

Each slip was put into a copy of the module and the tests run on it.

1. **Plain C not reduced for the dielectric branches (C 3 % high at 1 GHz)
   passed.** Cause: `pytest.approx(0.18e-12, rel=0.005)` also takes its default
   absolute tolerance of 1e-12, which is larger than the value. Fix: compare in
   pF (`approx(0.18, rel=0.005)`).
2. **Coupling K halved, and mutual C doubled, passed.** Cause: the victim's
   loss with terminated neighbours moves by less than 0.1 dB. Fix:
   `test_ladder_matches_continuous_line` also compares near- and far-end
   crosstalk (20 to 45 dB down) with the telegrapher solution within 0.5 dB;
   both slips now fail.
3. **FFT grid too coarse for its own error budget.** With dt = 5 ps
   (fN = 102 GHz) the truncation bound on the short route was 0.3 % of the
   peak, above the 0.1 % allowed for the grid. Cause: the short route (three
   segments) still passes -15 dB at 102 GHz. Fix: dt = 2.5 ps (fN = 205 GHz, bound < 1e-5).
