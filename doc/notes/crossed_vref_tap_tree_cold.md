# vref: the tap tree does not conduct near mid-rail at ss_cold

Failure (`make crossed`, `benches/blocks/vref_tb.sp`, schematic): at ss_cold the 0 to 31
change leaves vref0 at 897 mV and vref1 at 891 mV 59 ns later, 149 and 155 mV short of the
1045.7 mV tap. The bench reads settling against that level, so its 54.5 ns figure means
nothing here. The ladder itself is exact (dc taps within 0.7 mV, steps 12.30 mV), and the
other crossed corners reach their taps within 11 mV (the samplers' kickback) and settle in
18 to 30.5 ns.

Cause: each TG of the tree passes a level between about 0.66 and 1.05 V. At ss, -40 C and
1.71 V both of its devices are below threshold there. At code 16 (861 mV) the output TG's
NMOS has a threshold of 0.91 V with its body effect against 0.85 V of gate drive, and the
PMOS 1.10 V against 0.86 V (ss: 0.79 and 0.81 V). Output resistance by dc injection:

| code | 0 | 16 | 24 | 28 | 31 |
|---|---|---|---|---|---|
| ss (kohm) | 4.9 | 7.9 | 7.8 | 7.1 | 6.5 |
| ss_cold (kohm) | 4.6 | 81.8 | 78.4 | 44.8 | 27.8 |

With 1.17 pF of MIM and a sampler on each output the time constant reaches about 100 ns.

Fix (proposed, not made): build the tree's TGs from low-threshold devices,
nfet_01v8_lvt at the present sizes and pfet_01v8_lvt at L = 0.35 um (its least length),
widths unchanged. In a scratch copy the output resistance at ss_cold fell to 6.1 kohm at
codes 16 and 31, the 0 to 31 change settled to half a step in 32.5 ns and ended 6 mV from
the tap, and at ff_hot_low (the leakiest corner) the taps stayed within 0.71 mV and settled
in 17.5 ns. The longer PMOS adds gate charge to the code pins (bit 0 carries 0.28 pF now),
and the change must be rerun at tt, ss and ff.
