# The lane's simulation cost: over 1 CPU second a simulated bit

Target (plan's bench table): the transistor lane costs at most 1 CPU s a
simulated bit, so that the lane bench fits its 8 minutes a corner and CI its
30 minutes.  Still missed; the figure stands on the pending list.

The cost is nearly proportional to the MOS instances times the Newton
iterations: ngspice evaluates every BSIM4 instance at every iteration,
switching or static, at roughly 8 us an evaluation on this machine under
load, and the lane takes about 130-180 time points a nanosecond at about
four iterations each.

Attempts, each measured by the lane bench at tt (`lane_cpu_s_per_bit`, the
main PRBS run's CPU over its simulated bit times; the machine was shared
with other simulations, which inflates every figure):

1. First cut, about 2000 MOS instances (vref with a decoder 680, deser 354,
   tx_ser 346, tx_clkgen 128), ngspice defaults with KLU: 7.1 s a bit.
2. Solver options tried on 14 ns of the whole lane at tt against the
   defaults: reltol 2e-3 and trtol 10 moved every crossing by under 1 ps and
   saved 31 %; device bypass saved a further 13 % but moved the delay line's
   output by 4.5 ps and once lost an edge, so it is not used; a 25 ps
   maximum step saved nothing.  Kept: KLU, reltol 2e-3, trtol 10.
3. Lean blocks: TSPC dividers and latch-based capture in tx_clkgen (57) and
   tx_ser (132), a latch-based deser (155), the tap tree back in vref (268):
   1057 instances in all: 3.1 s a bit.

Where the rest goes (one 10 ns run at tt, the lane deck as it stands): with
the three routes replaced by lumped RC sections (an experiment only; the
specification asks for the RLGC ladders) the run took 31 % less, so the
ladders' roughly 1500 nodes cost about a third; the transistors alone come
to about 2 s a bit.  The largest blocks now are the delay line (259, grown
from 114 to meet its range and monotonicity) and vref (268, all static).
Next ways in: fewer skin and dielectric sections in the ladders (6 each now),
a delay line with fewer, larger units, and measuring on an idle machine.
