# Test inputs for wendqs.measure

- `wrdata_rc.txt`: a real ngspice `wrdata` file (wr_singlescale, wr_vecnames) from
  `wrdata_rc.sp`: a 0 -> 1.8 V -> 0 PWL pulse (edges 100-150 ps and 600-650 ps) into
  100 ohm + 0.5 pF, and a 1 kohm load on a 1.8 V source (1.8 mA, shown negative
  by ngspice as `i(vdd)`).
- Garbled copies of its first rows, each of which the reader must refuse:
  `wrdata_empty.txt` (no bytes), `wrdata_header_only.txt` (no data),
  `wrdata_no_header.txt` (wr_vecnames not set), `wrdata_not_singlescale.txt`
  (a time column per vector), `wrdata_columns.txt` (five names, four columns),
  `wrdata_truncated.txt` (last row cut mid-field), `wrdata_nonnumeric.txt`
  (`0.0000x000e+00` in row 3), `wrdata_time_backwards.txt` (rows 3 and 4 swapped).

# Test inputs for the delay map (wendqs.blocks)

- `blocks_dlmap_good.txt`, `blocks_dlout_good.txt`: tables of codes 10 to 13 as
  `benches/dl_map.sp` writes them, and garbled copies that the reader must refuse.
- `blocks_dlmap_stride.txt`: every 16th code from 16 to 48, as a run of the sparse
  map's coarse codes writes them.

# Test inputs for the plots of a CI run (wendqs.plots)

`plots_ci/` holds the part of a CI clone's build folder that `make plots-ci`
reads, at ss, as `signoff run` lays it out (`build/signoff/wendqs/spec/BENCH/ss`).
`make_plots_ci.py` writes it; the tests copy it into a git repository of its own
so that the plots can name a commit.

- `lane/ss/lane/lane.dat`: the sampler input as a piecewise-linear PRBS7 from
  30 ns on, 0.2 to 1.6 V with 100 ps ramps and vref0 at 0.9 V. Rising crossings
  come 20 ps late and falling ones 20 ps early, so the eye is 0.92 UI wide and
  1.4 V high.
- `dl/ss/dl_map_0` to `dl_map_7/dlmap.txt`: the eight slices of a whole map,
  rise 1.2 ns + 9 ps a code with 3 ps more at code 100, fall 1.21 ns + 9 ps a
  code with 2 ps less at code 37. The sparse map's model is exact elsewhere, so
  its largest error is -3 ps (rise, code 100) and the largest step 12 ps.
- `blocks/ss/blocks.json`: the model's single-pole route of `tests/test_model.py`
  on a 20 ps grid, marked ss; `training.json` and `train_long/trace.txt`: a
  training to code 87 with taps 15/17, one point a line as `tb/tb_top.sv` writes it.
