# Inputs of the logic bench and its tests

- `channel.toml`: levels at the sampler input for the synthetic lanes (each
  corner's supply and vref step, each route's swing, slowest crossing slew and
  edge asymmetry) and the lane parameters of `params.txt` (offsets, noise,
  jitter, crosstalk, seed).
- `../maps/ss.toml`, `tt.toml`, `ff.toml`: the delay maps, typed from the dl
  bench's figures at each corner (insertion, range, largest step and where it
  sits, duty error) with the shape of the steps.
- `../maps/lane_ff.toml`, `lane_ff_hot.toml`, `lane_ff_hot_low.toml`: measured
  maps, each sampler's instant at every code on the long route from the blocks
  bench's runs at ff and at ff with 1.89 V or 1.71 V and 125 C (written by
  `python -m wendqs.strobe_maps`, which they name), and `../maps/ff_under_2ui.toml`,
  the ff-like map shortened to 1.99 UI.
- Garbled maps that `wendqs.logic.load_map` must refuse:
  `map_missing_range.toml` (no range_ps), `map_15_weights.toml` (15 fine
  weights), `map_step_max_too_small.toml` (a shaped step above the largest
  step), `map_step_code_255.toml` (the largest step after the last code).
- Icarus harnesses of single RTL blocks: `prbs_tb.sv` (the generator's words),
  `check_tb.sv` (a PRBS7 checker on a bit file), `gearbox_tb.sv` (TX gearbox,
  a bit delay of 0 to 15, RX gearbox at every slip).
