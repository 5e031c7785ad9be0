# pad_esd: the kit's ESD diodes stopped the lane with "timestep too small"

Seen: the first whole transistor lane at tt (map run of `benches/lane.sp`)
aborted at 23.7 ns with "Timestep too small ... trouble with node
xrx.xpsc.xd1.a1"; with `method=gear` it aborted earlier, at 18.2 ns, at
xtx.xpst.xd1.a1.  The pads over- and undershoot by about 0.17 V on the open
route.

Cause: the kit's `diode_pw2nd_05v5_esd` and `diode_pd2nw_05v5_esd` are
subcircuits of a level-3 diode behind a 1.1 ohm contact resistor.  The node
between them (a1) carries only the junction's capacitance, a time constant of
tens of femtoseconds, and Newton fails there once the junction is driven
towards conduction by the pads' ringing.  The block's own bench, with slow
ramps, never showed it.  (The plain kit diodes were tried first and gave
false currents from their near-zero series resistance; see
pad_esd_diode_series_resistance.md.)

Fix: the clamps are now a gate-grounded NMOS (4 x 5 um, L 0.5 um) and a
gate-tied PMOS (8 x 5 um, L 0.5 um), whose drain junctions (24 and 48 um2,
drawn with 2.4 um from contact to gate) are the diodes to VSS and VDD: the
kit's BSIM4 junction model, which converges like every other transistor of
the lane.  The pad metal estimate went from 115 to 132 fF to keep the total
at 200 fF.  benches/blocks/pad_esd_tb.sp, small-signal at VDD/2 and charge
over the full swing: tt 199.5 / 201.7 fF, ss 208.0 / 211.0 fF, ff 190.8 /
192.5 fF (limit 180 to 220 fF).
