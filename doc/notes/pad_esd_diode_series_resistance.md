# pad_esd: kit diode series resistance breaks the solver

**Failure.** With the plain kit diodes (diode_pw2nd_05v5, diode_pd2nw_05v5) at
the pad, pad_esd_tb's transient stopped with "timestep too small" on the supply
branch. Where it did run, a pad held at VDD through 100 ohm sat 1 mV above its
source, a false 10 uA, and the charge-over-swing capacitance differed by 15 fF
between the rising and the falling ramp.

**Cause.** The diode models set rs = 981e-12 per unit area, meant for an area in
square metres. With the area in um^2, as the models read it for the junction
capacitance, the series resistance becomes about 1e-11 ohm. That conductance
(about 1e11 S) next to an ideal source leaves the matrix ill-conditioned.

**Fix.** Use the kit's ESD diode models, diode_pw2nd_05v5_esd and
diode_pd2nw_05v5_esd. They set the internal rs to zero, add a 1.1 ohm contact
resistance and count 1.54 times the drawn area as junction. The bench also reads
every current as the drop across a 100 ohm bench resistor in series with the pad,
not as a source's branch current. With both changes the rise and fall charge
agree to 0.03 fF and the leakage at the pad is back in the pA to nA range.
