# sampler: aperture 51 ps with the regular-Vt input pair

**Seen.** With the input pair nfet_01v8 W=12 L=0.15 and tail W=16 the 10-90 % width of the
sampler's sensitivity (aperture, `benches/blocks/sampler_tb.sp`, group A) was 51 ps at tt,
against a target of 25 ps; the ss corner was worse.

**Cause.** At a common mode of VDD/2 (down to 0.66 V at ss with the ladder's lowest tap)
the regular-Vt pair has little overdrive, so dp/dn and then xa/xb take 60 ps to fall far
enough for the latch to take over; the input is integrated all that time.

**Fix.** Input pair nfet_01v8_lvt W=20 L=0.15 (area raised from 1.8 to 3 um2 to hold the
offset: the lvt matching figure is 5.456 mV um against 3.356) and tail W=32. Aperture
23.7 ps at tt, 16 ps at ff, 35 ps at ss (still above 25 ps at ss: stated in the report).

**Measurement pitfall met on the way.** Reading the sensitivity with a 1 mV step at a fixed
30 mV split of xa/xb gave a jump in the cumulative curve; with 0.25 mV steps the curve is
smooth and the same read at 30, 100 and 300 mV of split (linear). The remaining jumps came
from memory, see `sampler_reset_memory.md`.
