# Lane: the neighbours switched at a fixed phase, and the model placed them late

**Seen.** The lane bench placed every neighbour's source edges 0.45 ns after
each grid point of the bench clock (`blocks.D_TX_GUESS`) at every corner,
while the victim's own launch moves with the corner. In the fresh-clone CI
run of 067ad0f the DQ TX pad crossed 465.1, 93.4 and 357.7 ps after a grid
point (mod 0.5 ns) at tt, ss and ff, and the neighbours' pads about 469 ps
(19 ps after their sources). So the neighbours lined up with the victim and
the strobe only at tt, and crossed about 125 ps before them at ss and 110 ps
after them at ff. The strobe's edge wander at `cks` followed the phase
(39.0 / 22.8 / 2.8 ps peak to peak).

Reading the model's copy of the run turned up a second slip. The blocks
bench records each crosstalk response as launched `d_tx` (the victim's TX pad
delay) before the neighbour's source edge, but `model.agreement_eye` put the
records on the source edges themselves, so the model's neighbours switched
`d_tx` later than the lane's (463 ps at tt, 592 ps at ss). The agreement rows
still passed, within 2.7 %.

**Cause.** The neighbour phase was a guess at the tt launch that was never
tied to the edge runs, and the model's argument named the source phase
while its records counted from the launch.

**Fix.** The lane takes `d_tx` and the neighbour's own source-to-pad delay
(`d_agg`, about 19 ps, now measured in the same edges run) from the blocks
bench's edge run of its route, and places every neighbour's source edges at
`(d_tx - d_agg) mod UI` after each grid point, on all three routes
(`lane.neighbour_phase`). `model.agreement_eye` takes the records' lead
(`xtalk_lead = d_tx`) beside the source phase. The lane prints how well the
pads line up (`neighbour_offset_dq_ps`, `neighbour_offset_dqs_ps`: the mean
offset of a neighbour's TX pad crossings from the victim's, on the DQ and
DQS_t routes) and the wander at `ck` and `cks` in every run. No transistor
run was added.

In the lane bench on commit 7053429 the pads line up within 1.8 ps at every
corner, every lane row stays met, and the wander at `cks` grows to 40.8 /
47.8 / 27.1 ps peak to peak at tt / ss / ff. With the records where the lane
has them, the model's waveform follows the lane's sampler input with 18.8 mV
rms of difference at tt, against 39.0 mV with the records `d_tx` late.
