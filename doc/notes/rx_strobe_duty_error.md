# rx_strobe: duty error from the input trip point

Target: duty error of ck <= 5 ps at tt, ss and ff with balanced inputs
(bench `benches/blocks/rx_strobe_tb.sp`, RC edges of 50 and 90 ps, 1.5 V and
full swing, common mode moved by +-40 mV).

## Attempt 1: clocked input inverters, two weak cross-couplings
Two chains of four inverters (in_p -> ck, in_n -> ckb), enable devices stacked
in the input inverters, cross-coupled inverters at half strength after stages
1 and 3.  Duty error +6 ps (tt), +4 ps (ss), +8 to +11 ps (ff).

Cause: the input inverter's trip point does not track VDD/2. A DC sweep of the
stacked inverter gave Vm - VDD/2 = -31 mV (tt), +32 mV (ss), -77 mV (ff).  On an
RC edge (tau 90 ps, 1.5 V) every 10 mV is about 1.2 ps per edge, and a weak
cross-coupling only takes out about four fifths of it.  The P/N mismatch of the
output stage added its own, unpaired error.

## Attempt 2: complementary self-biased pair
N pair on a tail, P pair on a head, both gates at the output common mode
(two 50 kohm res_high_po).  Duty error +17 ps (tt), +9 ps (ss), +31 to +41 ps (ff),
delay 260-320 ps.

Cause: at a crossing near 0.9 V the head leaves the P pair less than |Vtp| of
gate drive (sp sat at 1.52 V at tt): the P half is off, the rising output is
pulled up only through the sense resistors, 44 ps later than the falling one.
There is no headroom for a complementary pair with a head device at 1.8 V.

## Fix (attempt 3, kept)
Back to two inverter chains, with the enable moved to a wide shared head and
tail (no stack in the input inverters), the input P widened to 4.5:1 (trip
point nearer VDD/2 at tt), and the cross-coupling before the output
stage made as strong as stage 3 itself (1.5/3.75 um).  The strong pair forces
both chains to switch together, so what is left is the mean of a rising and a
falling path on every edge.  Duty error of ck now -0.7 to -1.3 ps (tt), -0.15 to
-1.0 ps (ss), -0.03 to -0.44 ps (ff) over all four input cases; common-mode
sensitivity at most +-0.4 ps per 40 mV.  Cost: delay 190-340 ps (tau 50 to 90 ps) and about
0.6 mW.

Residual, not simulated here: mismatch between the two chains (no Monte Carlo
run), and a load on ckb different from ck's (40 fF on ckb moves ckb's duty by
up to 5.6 ps, ck's by < 0.1 ps; load both equally).
