# sampler: aperture 38.6 ps at ss_cold (listed)

Failure (`make crossed`, `benches/blocks/sampler_tb.sp`, schematic): the aperture is 38.6
ps at ss_cold and 35.4 ps at ss_rclow, against 25 ps. ff_hot_low gives 22.5 ps and ff_rchigh
16.1 ps. Every decision is right and the trip, decision-instant and aperture sweeps flip
once at every crossed corner.

Cause: the ss miss is the open goal `spec.aperture` (pending) (sampler_aperture.md). The input
is integrated on dp and dn until they have fallen far enough for the latch to take over,
which takes longest where the thresholds are highest against VDD. ss_cold (-40 C, 1.71 V)
is that corner, so it is now the worst: decision instant 39.3 ps after ck and ck-to-q at
1 mV 467 ps (ss: 37.7 and 378 ps). ss_rclow reads exactly as ss, because the block holds no
resistor or capacitor of the kit.

Tried in scratch copies at ss_cold (ss in brackets): the latch NMOS XM3/XM4 as lvt devices,
37.5 ps (34.8); the tail XM0 at 48 um, 35.8 ps (32.6); a bench clock with 30 ps instead of
60 ps ramps, 36.9 ps (33.5). None comes near 25 ps.

Why listed and not fixed here: the fix belongs to the pending aperture row, which must now
be judged at ss_cold rather than at ss. The trials show that neither the latch threshold,
the tail current nor the clock edge sets most of the window, so the next attempt should
reduce the charge on dp and dn that the pair must remove before the latch starts (the
precharge devices XM9/XM10 and the pair's drain junctions).
