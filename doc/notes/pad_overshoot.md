# Pads: the receive pads swing beyond the kit's rating for 1.8 V devices

**Seen.** The lane bench now prints each pad's lowest and highest voltage.
With the neighbours lined up with the victim (lane bench on commit 7053429),
the strobe's receive pads (`st_in`, `sc_in`) reach -0.31 and 2.09 V at ff and
DQ's receive pad (`dq_in`) -0.22 and 2.00 V, against a window of -0.06 to
1.95 V there. At tt the strobe's receive pads reach -0.19 and 1.91 V against
-0.15 to 1.90 V. At the old neighbour phase (CI run of 067ad0f, fresh clone,
2026-12-21) ss gave -0.27 and 1.93 V at the strobe's receive pads, against
-0.24 to 1.81 V. The TX pads exceed the window only at ff, by 12 mV. The
window is where every device at the pad stays inside the range over which
the kit's models are valid (SkyWater SKY130 PDK documentation, Device
Details, "1.8V NMOS FET" and "1.8V PMOS FET"): above the larger of -0.3 V and
VDD - 1.95 V, and below the smaller of 1.95 V and VDD + 0.1 V.

**Cause.** The receive pads are the open far ends of the routes. Both driver
segments together have an output resistance of about 35 ohm at tt and 30 ohm
at ff (datasheet, tx_drv), below the route's impedance of about 47 ohm (from
the channel's 0.40 nH and 0.18 pF per mm), so the step launched into the
route nearly doubles at the open end and rings. The fast corner has the
fastest edges and the least loss, so its overshoot is the largest. A
neighbour's far-end crosstalk adds to it, most when it lands on a settled
level, which is why the old phase at ss and the aligned phase at ff differ.

**Fix.** None yet; the lane only measures it now, and the datasheet states it
against the rating. Candidates, each to be shown on the lane at every corner
and at both neighbour phases with its rows still met: series resistance in
the driver's output so that both segments together match the route (the eye
height of 1666 mV at ss leaves room for a smaller swing), slower output edges
at ff, or termination at the receive pads, which costs static power.
