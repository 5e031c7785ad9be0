# Lane bring-up: from behavioural stand-ins to transistors

What was run (all `python -m wendqs.lane`, tt, long route):

1. All nine blocks as behavioural stand-ins (`--stand-in all`,
   spice/behavioural/): the deck, channel, sources and measurement closed
   with 0 errors in 144 PRBS bits.  Failures met on the way, each fixed in
   the bench or the stand-in, not in a block:
   - the stand-in driver's 1 kohm edge-shaping resistor sat in the output
     path (a 1 ns RC at the pad): buffered after the RC;
   - `wrdata` at 7 digits printed equal times: the decks now keep ngspice's
     10 digits;
   - the received stream began one bit before the first bit sent (the RX
     started sampling before the TX's first capture reached it), so the
     latency search found PRBS7's period instead: a 1010 preamble now leads
     the PRBS and words are compared from 14 ns after the first capture;
   - the eye centre taken from 1010 crossings was 44 ps off the PRBS eye's:
     the map now carries PRBS7 and takes the centre from its crossings.
2. tx_drv and pad_esd as transistors, the rest stand-ins: the run crawled
   (16 ns in several minutes).  The XSPICE bridges of the stand-ins force
   ngspice's trtol to 1 for the whole circuit; with transistors beside them
   the step collapsed.  Not pursued: the swap went on with the remaining
   blocks at once rather than one at a time.
3. Every block as transistors: the map run stopped at 23.7 ns with
   "timestep too small" in the kit's ESD diode subcircuit (see
   pad_esd_diode_timestep.md); the pad's clamps became MOS devices.
   Then a map slot with one clock edge (the code's change took longer than
   the slot's first nanosecond to pass through the line): each slot now
   reads the last edge before it ends and lasts 4.5 ns.
4. Every block as transistors, closed: 135 PRBS7 bits after the preamble,
   0 bit errors, 0 word errors at one fixed latency; eye 0.985 UI and
   1765 mV at the sampler input; centring S0 -3.8 ps, S1 +18.7 ps
   (predicted -3.2 and +5.5 ps).  The first-cut delay line's bias drifted
   by about 40 ps over the 98 ns run (delay_line_bias_drift.md), which is
   most of the S1 difference.
