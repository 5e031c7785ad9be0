# Model: the agreement eye refused its own window

**Seen.** `model.agreement_eye` on a hand-worked RC route stopped in
`measure.eye` with "window [1.1225e-08, 7.0225e-08] reaches outside the
waveform [1.0725e-08, 7.0224999999969e-08]".

**Cause.** The synthetic waveform's time grid was built with `np.arange` in
1 ps steps over 60 ns. The accumulated rounding left its last sample 3e-20 s
short of `t_stop`, and `measure.eye` rightly refuses a window that reaches
past the waveform.

**Fix.** The grid is now `np.linspace` between the window's exact ends, with
about 1 ps a step. The test `test_agreement_eye_by_hand` runs that window.
