# Delay map: the lane's solver options move delays by up to 3.7 ps

The delay map of the blocks bench (`benches/dl_map.sp`) was meant to run with the lane's
relaxed solver options (`klu reltol=2e-3 trtol=10`) if they moved no delay by more than about
1 ps against the options of `benches/dl.sp` (`klu` alone). They do move it more.

Whole map at tt, four slices each way (`python -m wendqs.blocks --corner tt` against the same
slices run with `klu`), and two 8-code slices with a tight tolerance (`klu reltol=1e-4`):

| against | rise delay | fall delay | step |
|---|---|---|---|
| relaxed minus `klu` | up to 3.7 ps (mean 1.4) | up to 2.5 ps (mean -0.2) | up to 2.4 ps |
| relaxed minus tight, codes 0-7 and 248-255 | 7.3 to 11.1 ps | 3.2 to 8.5 ps | |
| `klu` minus tight, same codes | 4.6 to 9.3 ps | 5.1 to 8.6 ps | |

`klu reltol=2e-3` alone and `klu trtol=10` alone each still differ from `klu` by up to 2.8 ps.
Neither of the cheaper settings is within 1 ps of the tight one, and the relaxed options save
only about 15 % against `klu` on this deck (212 against 247 CPU s at tt).

**Choice.** The map keeps the lane's options. Its purpose is to predict the lane's decision
instants, and the lane deck runs with those options: the end-to-end residual at tt was 2.8 ps
with the relaxed map and 4.9 ps with a `klu` map (both with an exact 500 ps input to the map,
before `blocks_dl_duty.md`), against a limit of 5 ps. The map's steps
therefore carry about 2 ps of solver uncertainty, and its absolute delays read 3 to 11 ps long
against the tight solver (the end-to-end constants take up the common part). The sensitivity
runs, which take differences of a few ps between runs, use the tight tolerance. `SOLVER` in
`wendqs/blocks.py` sets the map's options in one place.
