# Training: no eye where the delay line's range is under two UI

**Seen.** At ff with 1.89 V and 125 C the delay line spans 1.31 UI from code
0 to 255 (the blocks bench's long-route map there, transistors, delay line
extracted, `make strobe-maps`). The RTL of commit 52efd62 trained on the
model's tables of that run ended in NO_EYE after 15.7 us, with S0's crossings
at codes 181, 182 and 183 and S1's at 187. The same RTL on the logic bench's
new cases on the measured maps (ff at 1.89 V and at 1.71 V, 125 C) and on the
ff-like map shortened to 1.99 UI ended in NO_EYE in 13 of their 37 cases,
among them the lane's own phase at ff, 1.89 V, 125 C. Over a UI of code-0
phase, in 0.5 ps steps, the reference finds no second crossing of either
sampler at 68 % of the phases at 1.89 V and at 51 % at 1.71 V.

**Cause.** Step 3 took an eye only between two crossings, and the pitch (the
UI in codes) only from two crossings of one sampler. A sampler's crossings
are a UI apart and S0's and S1's fall at nearly the same codes, so with a
range R under 2 UI there is a band of phases, about (2 - R) UI less the duty
error wide, where neither sampler crosses twice and no run is bounded on both
sides. The range is under 2 UI at 4 of the 9 crossings of supply and
temperature with tt, ss and ff where the line passes the strobe at every
code (`make strobe-ranges`), down to 1.31 UI. The bench's maps had kept above
2 UI, so it never met the band.

**Fix.** Where no sampler crosses twice a UI apart, the eye search now scans
the longer end of the range beyond the crossings (codes 0 up to the first
crossing, or the last crossing up to 255), then the other end. The UI is at
least the larger of the last crossing and the codes from the first crossing
to the end, since a lone crossing's sampler would otherwise cross again
inside the range, and the run must be at least half of that. Where a pitch
exists, codes 0 and 255 still bound nothing (S4). The centre is the middle of
the run found, so on a run cut short by an end the code sits off the true
centre, away from that end, by up to half the part cut off.

A first version took the open end only where the pitch was 0, and on the
same tables still ended in NO_EYE: noise at S0's lone crossing gave three
crossings one code apart, and so a pitch of one code. A sampler's crossings
under 32 codes apart are now noise at one crossing (a UI is more than 32
codes on any line under 8 UI of range), so they give no pitch.

The judge needed two changes for measured maps, whose steps go back at the
carries: a sampler's instant can cross one boundary three times within a few
codes, and the coarse scan then records one crossing a code or three from
the reference's first. Reference crossings within three jitters of each other
now count as one place, matched by a crossing near any of them. The duty
check takes S1's nearest crossing on either side (the lane's duty error is
negative at ff) and quantises by the steps' size, not their sign.

**Runs.** With the mend (commit 60d4760), the model's tables of the same
three block runs trained at ff (code 195, as before), at ff 1.89 V 125 C
(code 90, 105.6 us) and at ff 1.71 V 125 C (code 124, 106.6 us, as before).
`make lane-hot` carried 143 PRBS7 bits and 20 words through the transistor
lane at ff, 1.89 V, 125 C on code 90 and taps 13/12 with no error: eye
0.977 UI and 1845 mV, centring 22.0 ps (27.0 ps predicted), model margin
0.328 UI, 1,373 CPU s. `signoff sim signoff/wendqs.toml logic` ended with
`failures = 0` over 87 cases. `make logic-sweep` on commit 60d4760 trained all 700 phases, and 9 failed the
judge with the code 1.5 or 2 codes from the reference's centre: the 2 that
the sweep already recorded (`logic_sweep_edge_draws.md`) and 7 on the
measured maps, where a carry's step back sits within 3 codes of an edge of
step 5. A run before the duty check took the nearest crossing failed one
more case on that check alone (ff 1.71 V 125 C, short, 460 ps).

**Not mended.** At -40 C with tt at 1.71 V and ss at 1.71 and 1.89 V the
strobe dies in the line at the upper codes (`make strobe-ranges`), so the
crossing scan stops ck250 and no training can end TRAINED there (read from
the RTL, not run). That is the delay line's, listed under `delay_line_crossed`
and `prbs_cold`.
