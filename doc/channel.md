# Interposer routes

The routes are the project's own models of an interposer line, and no
compliance with any standard is claimed. `python -m wendqs.channel --out
build/channel` (run by `make channel`) writes `route_short.sp` and
`route_long.sp`. Each is a subcircuit of three coupled lines, a victim `v`
between two neighbours `a` and `b`, with ground at node 0:

    .subckt route_long a_in v_in b_in a_out v_out b_out

## Line model

Per mm of line:

| quantity | value |
|---|---|
| series impedance | Z(f) = R0 + Zskin(f) + jωL, with R0 = 10 Ω and L = 0.40 nH |
| skin resistance | Re Zskin(f) = Rs √(f / 1 GHz), with Rs = 2 Ω |
| shunt admittance | Y(f) = (G(f) + jω) C, with G = ω tan δ, C = 0.18 pF to ground, tan δ = 0.01 |
| coupling to each neighbour | Cm = 0.03 pF (same tan δ), Lm = 0.10 nH (K = 0.25) |

L is the external inductance. The skin branch is a passive ladder of parallel
R-L sections, so it carries the internal inductance that goes with its
resistance. The dielectric branch is a set of series R-C branches across every
shunt C. Because they add a little capacitance at low frequency, the plain C is
set so that C and Cm take their stated values at 1 GHz. Both branches are
fitted by non-negative least squares over 10 MHz to 20 GHz.

## Length

A route's length is set by bisection on ngspice `.ac` runs, bounded by a count.
The insertion loss at 1 GHz between 50 Ω ports, with the pads excluded, the
victim alone and the neighbours terminated in 50 Ω at both ends, must be
1.0 dB (short) and 3.0 dB (long). Segments are no longer than 5 ps (a tenth of
the fastest 50 ps edge), counting the slowest coupled mode with the inductance
at 1 GHz.

The channel is a bench model, not IP, so it uses ideal R, L, C and K elements.
`make plots` draws its loss as `doc/plots/channel_loss.png`.
