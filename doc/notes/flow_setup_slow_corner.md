# flow: setup missed by about 9 ns at the slow corner

**Seen.** With the slow corner at 1.60 V and 100 C (`sky130_fd_sc_hd__ss_100C_1v60`),
the 4 ns clocks and the 5 % derate, the flow's setup slack stays far below
zero. Hold is met after the repair that follows the tree.

| attempt | change | after placement | after the tree's repair |
|---|---|---|---|
| 1 | stock mapping (no ABC delay target, see `flow_abc_period.md`), `TNS_END_PERCENT = 100` | -9.08 ns (clk250), -4.31 ns (ck250) | stopped by hand: the repair ran for minutes at -8.4 ns with 920 failing endpoints |
| 2 | `ABC_CLOCK_PERIOD_IN_PS = 2000`, `TNS_END_PERCENT = 5` | -10.24 ns (clk250), -4.35 ns (ck250) | -8.73 ns setup, +0.114 ns hold |

**Cause.** The RTL has register-to-register paths far deeper than one cycle
of slow-corner cells. The worst `clk250` path starts at `u_train.i0`, goes
through the `head0` multiplexers (mux4, mux2), an adder, comparisons and the
centring arithmetic, and ends at `u_train.code` or `u_train.step`: about 28
cells and 13 ns. The worst `ck250` path runs from `u_meter.q_r` through the
PRBS7 checker's four-bit error count and the saturating 12-bit add into
`u_check1.errors`: about 15 cells and 8 ns. Sizing and buffering recover
about 1 ns, and mapping for speed does not shorten the chains.

**What would fix it.** The paths must be cut in `rtl/`: register the
multiplexed history (`head0`) and the comparison results in `train2d`, which
steps once every several cycles anyway, and register `new_errors` and
`new_ones` in `prbs7_check` before the add. The flow itself needs no change
for that. A multicycle path was not used, because nothing yet proves that
`train2d` holds its operands for two cycles.

**Closed.** After the retiming of `logic_slow_corner_timing.md` (attempts 3
to 12, -1.44 ns) the plan moved the control to the 125 MHz word clock and
constrained the lane settings as static levels (revision X, attempt 13 in that
note). The flow bench then routed the block with +0.213 ns worst setup and
+0.107 ns worst hold over both corners, with no violation.
