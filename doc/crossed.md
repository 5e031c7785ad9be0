# Crossed corners

The three locked corners pair the process with the rest of the corner: ss with
1.71 V, 125 C and high resistors and capacitors, ff with 1.89 V, -40 C and low
ones. The specification allows any supply from 1.71 to 1.89 V and any junction
temperature from -40 to 125 C, so a block must also work where those pairings
are split. `make crossed` runs each leaf block's shortest design bench at four
such crossings:

| corner | process | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ss_rclow | ss | 1.71 | 125 | low |
| ff_rchigh | ff | 1.89 | -40 | high |

The locked corners (tt, ss, ff) are unchanged, and the crossed ones are not part
of sign-off or CI.

## Running the benches

`make crossed` runs `wendqs/crossed.py`. Every bench runs once at every crossed
corner, single-threaded, with at most two ngspice runs at once. Each run has its
own folder, `build/runs/crossed/BENCH.CORNER/`, holding the deck as run, the
corner's model header, the log and the run's CPU time. The script then prints
one row a block and corner with the main figures, whether the block works,
whether it meets its datasheet target and which checks failed, and writes the
same table to `build/runs/crossed/table.md`. It exits with status 1 if any row
fails, so `make crossed` reports an error while any failure below stands.

A run that stops, prints an ngspice error or leaves a figure missing or
unreadable fails every block it serves. Use `--from-logs` to judge the last
logs again without simulating, and `--blocks` or `--corners` (comma-separated)
to run part of the set.

| block | bench | works when | datasheet target |
|---|---|---|---|
| tx_clkgen | `benches/blocks/tx_ser_tb.sp` | c4 captures at least 0.5 ns from a data change | dividers held within 10 mV of their reset level |
| tx_ser | `benches/blocks/tx_ser_tb.sp` | 144 PRBS7 bits exact at one latency | as works |
| tx_drv | `benches/blocks/tx_drv_tb.sp` | far end settles to 96 % within 1 UI | pull-up and pull-down 56.5 to 95.0 ohm (the span tt, ss and ff give), high-Z leakage at most 10 uA |
| pad_esd | `benches/blocks/pad_esd_tb.sp` | capacitances positive | 200 fF +-10 % at VDD/2 and over the swing |
| rx_strobe | `benches/blocks/rx_strobe_tb.sp` | ck parked low and ckb high, 1 ns period | duty error at most 5 ps |
| delay_line | `benches/dl.sp` | no step beyond +-60 ps (a lost edge) | every step >= 0, largest step at most 20 ps (ss process) or 17 ps (ff process), range at least 2.0 UI, duty error at most 5 ps |
| sampler | `benches/blocks/sampler_tb.sp` | every decision right, each sweep flips once, aperture inside the sweep | aperture at most 25 ps |
| vref | `benches/blocks/vref_tb.sp` | monotonic, each output within 2 steps of its tap 59 ns after a change | every step 0.5 to 1.5 ideal steps, half a step within 64 ns |
| deser | `benches/blocks/deser_tb.sp` | every word exact with 110 and 300 ps decision delays | q stable around ck250's rise (setup and hold > 0) |

The delay line runs `benches/dl.sp` (all 256 codes) rather than
`benches/blocks/delay_line_tb.sp`. The short bench reads four codes, so of the 255
steps it sees only 127 to 128, and the steps at the carries are what moves when
the MIM corner no longer follows the transistors. The vref bench reads settling against each output's own
level 59 ns after a change, so the script first checks that this level is the
tap's (the samplers' kickback holds it about 10 mV above the tap's dc value).

## Results

The figures below come from one `make crossed` run, on the schematic (the xschem
leaves' transistor netlists with the kit's models and estimated wire loads).
The 32 ngspice runs took 1614 s of CPU (26.9 minutes) and 13.5 minutes of wall
time on a machine shared with other runs. An earlier run of the same target gave
the same figures in 2051 CPU seconds. The delay line and vref benches take about
60 % of it.

| block | ss_cold | ff_hot_low | ss_rclow | ff_rchigh |
|---|---|---|---|---|
| tx_clkgen | met | met | met | met |
| tx_ser | met | met | met | met |
| tx_drv | met | met | met | met |
| pad_esd | met | met | met | met |
| rx_strobe | met | met | met | met |
| delay_line | **fails** (pulses lost) | **missed** (range, step, duty error) | **missed** (range, duty error) | **fails** (pulses lost) |
| sampler | **missed** (aperture) | met | **missed** (aperture) | met |
| vref | met | met | met | met |
| deser | met | met | met | met |

The rx_strobe and vref rows here and below come from a later run,
`.venv/bin/python -m wendqs.crossed --blocks vref,rx_strobe` (8 ngspice runs, 637 s of
CPU), made after the fixes that their notes describe.

Only the delay line and vref contain the kit's resistors and MIM capacitors
(pad_esd's pad metal is a fixed estimate), so the other blocks read at ss_rclow
what the datasheet gives at ss, and at ff_rchigh what it gives at ff.

### TX

| figure | ss_cold | ff_hot_low | ss_rclow | ff_rchigh |
|---|---|---|---|---|
| dividers in reset, from the rail (mV) | 0.46 | 0.87 | 0.60 | 0.56 |
| c4 mid-way between data changes, error (ps) | -36 | -132 | -27 | -203 |
| bit errors in 144 | 0 | 0 | 0 | 0 |
| q - qs_t (ps) | -0.5 to 3.7 | -7.1 to 6.4 | -1.6 to 1.0 | -1.9 to 2.2 |
| qs_t duty (%) | 50.46 | 50.91 | 50.13 | 50.45 |
| q 20-80 % rise / fall (ps) | 54 / 45 | 52 / 45 | 60 / 56 | 39 / 34 |
| tx_drv pull-up / pull-down (ohm) | 93.0 / 74.2 | 66.7 / 76.6 | 77.2 / 95.0 | 63.7 / 56.5 |
| tx_drv far-end 20-80 % rise / fall (ps) | 99 / 87 | 88 / 87 | 100 / 106 | 73 / 67 |
| tx_drv high-Z leakage (uA) | 0.000 | 1.93 | 0.09 | 0.000 |
| pad_esd at VDD/2 / over the swing (fF) | 203.8 / 205.7 | 195.4 / 197.9 | 208.0 / 211.0 | 190.8 / 192.5 |

Every TX block works and meets its target. The q to qs_t skew widens to
-7.1 to 6.4 ps at ff_hot_low (-1.9 to 2.3 ps at the locked corners), and the
pull-up reaches 93.0 ohm at ss_cold, 2 ohm inside the span that tt, ss and ff
give. Neither has a target of its own.

### RX

| figure | ss_cold | ff_hot_low | ss_rclow | ff_rchigh |
|---|---|---|---|---|
| rx_strobe duty error, worst case (ps) | -3.94 | 3.31 | 1.22 | 1.00 |
| rx_strobe delay (ps) | 286-347 | 226-261 | 294-340 | 192-235 |
| delay line, delay at code 0 (ps) | 3403 | 1685 | 2045 | 2416 |
| delay line, last code before pulses are lost | 37 (3729 ps) | all run | all run | 100 (3266 ps) |
| delay line, largest step (ps) | - | 13.1 (111 to 112) | 17.7 (191 to 192) | - |
| delay line, smallest step (ps) | - | **-0.8** (127 to 128) | 0.5 (128 to 129) | - |
| delay line, range (ps, UI) | - | **861, 1.72** | **926, 1.85** | - |
| delay line, duty error (ps) | - | **8.1** | **5.7** | - |
| sampler aperture (ps) | **38.6** | 22.5 | **35.4** | 16.1 |
| sampler decision instant after ck (ps) | 35.9-42.7 | 24.5-26.5 | 35.7-39.6 | 18.4-20.3 |
| sampler ck-to-q at 1 mV (ps) | 467 | 265 | 378 | 218 |
| vref step (mV) | 12.30 | 12.30 | 12.30 | 13.60 |
| vref0 59 ns after 0 to 31, from the tap (mV) | 6.2 | 10.1 | 9.6 | 8.6 |
| vref settling to half a step, both taps full scale in opposite directions (ns) | 32.5 | 17.5 | 23.0 | 18.0 |
| deser errors, 110 / 300 ps decisions | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| deser q setup / hold to ck250's rise (ps) | 1965 / 1893 | 1889 / 1927 | 1961 / 1903 | 1860 / 1932 |

The deserialiser's floating storage nodes leak most at ff_hot_low. A separate
run of `benches/blocks/deser_float_tb.sp` there moved them by at most 63.0 mV in
their 2.95 ns float (52.7 mV at ss), far from the switching threshold.

The vref bench steps both taps full scale at once in opposite directions, and
its settling figures hold for that case. One tap stepped alone, as in the
trim, settles more slowly (datasheet, "Reference ladder settling"), and it was
not run at the crossed corners.

The delay line's figures here are the first design's: this run came before the
second design (`notes/delay_line_second_design.md`), and `make crossed` has
not been run on it since. The first design's `benches/dl.sp` sweep lost its
edges at ss_cold from code 38 and at ff_rchigh from code 101, so it gives no
step, range or duty figure there; its specification limits (step at most 25
ps, range at least 1.1 UI) hold at the two crossed corners where it works. For
the second design, extracted, at ss_cold (`make strobe-ranges`, netlists of
commit 52efd62) the strobe dies in the line from code 123; the training's
crossing scan reaches that code, `ck250` stops and the training ends NO_CLOCK
(read from the RTL, not run), so the slice cannot be trained there (datasheet,
"The delay line's range and the training"; pending rows `delay_line_crossed`
and `prbs_cold`).

## Failures

| block | corner | failure | note |
|---|---|---|---|
| delay_line | ss_cold, ff_rchigh | first design: the strobe pulse dies in the line from code 38 and code 101 on | `notes/crossed_delay_line_bias.md` |
| delay_line | ff_hot_low, ss_rclow | first design: range 1.72 and 1.85 UI against 2.0 UI | `notes/crossed_delay_line_bias.md` |
| delay_line | ff_hot_low, ss_rclow | first design: step of -0.8 ps (127 to 128), duty error 8.1 and 5.7 ps | `notes/crossed_delay_line_step_duty.md` |
| vref | ss_cold | both outputs stalled 150 mV short of code 31's tap (mended: lvt tap tree) | `notes/crossed_vref_tap_tree_cold.md` |
| sampler | ss_cold, ss_rclow | aperture 38.6 and 35.4 ps against 25 ps | `notes/crossed_sampler_aperture.md` |
| rx_strobe | ss_cold | duty error 5.49 ps against 5 ps (mended: output PMOS 4.65 um) | `notes/crossed_rx_strobe_duty.md` |

Two of these stop a block from working. The delay line's starve current comes
from a constant-gm core whose current goes as 1/(mu R^2), and the crossed
corners add the temperature and resistor terms that the locked corners cancel,
so the line is 35 to 42 % short of current with high MIM at ss_cold and
ff_rchigh (and about 70 % over with low MIM at ff_hot_low and ss_rclow, which
shortens its range). The vref tap tree's transmission gates were both below
threshold near mid-rail at ss, -40 C and 1.71 V, until they were rebuilt from
low-threshold devices. The aperture miss and the delay line's step and duty
error are rows already pending at the locked corners, and ss_cold is now the
sampler's worst corner. Each note gives the fix proposed and what a scratch
copy of the block showed. rx_strobe and vref have since been changed in their
schematics as their notes describe, and no other circuit has been changed.
