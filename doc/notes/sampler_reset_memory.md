# sampler: incomplete reset left a memory of the last decision

**Seen.** After the input pair grew to W=20, the reset phase left xa, dp and dn still
rising when ck rose again (about 400 ps to recover), the kickback onto in took 330 ps to
settle after ck fell, and the sensitivity curve of the aperture bench jumped by half its
height between two adjacent 2 ps steps (the decision of the previous cycle biased the next).

**Cause.** Reset pMOS of 1 um (xa/xb) and 0.84 um (dp/dn) against the larger drain
capacitance of the pair: the node left low by the last decision starts the next one a few
mV lower, a hysteresis. A 0.42 um dp/dn reset made the sensitivity curve chaotic.

**Fix.** Reset pMOS 2 um on xa/xb and 3 um on dp/dn: every node is back at VDD well before
the next rising edge at ss, the sensitivity curve is smooth, the kickback on in settles to
1 mV within 241 ps (tt) and 250 ps (ss) after each ck edge, and the +-1 mV toggling
pattern (each decision opposite to the last) decides correctly at every corner.
