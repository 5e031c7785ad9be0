# pad_esd: first cut over 200 fF + 10 % at ss

**Failure.** The first cut had 110 fF of pad metal and diodes of 45/90 um^2. It
measured 214 fF at tt and 229 fF at ss (small-signal, VDD/2), above the 220 fF
limit. The full-swing charge figure at ss was higher still.

**Cause.** The junction capacitance moves +14 to +18 % at ss and -13 to -19 % at
ff, and the diodes were more than half of the total. Each diode is also 3 to 5 %
larger at the rails than at VDD/2, so Q/V over the swing reads above the VDD/2
figure.

**Fix.** Keep the diodes under half of the total (about 85 fF at tt) and put the
rest in the corner-independent pad metal estimate (115 fF). The pd2nw diode gets
twice the pw2nd area, so its rise with pad voltage offsets the pw2nd fall.
Result (pad_esd_tb.sp), small-signal at VDD/2 / Q over 0..VDD: tt 197 / 200 fF,
ss 209 / 213 fF, ff 185 / 187 fF. All are within +-10 %, the worst at -7.5 % (ff).
