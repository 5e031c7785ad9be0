# vref: the tap tree does not conduct near mid-rail at ss_cold

Failure (`make crossed`, `benches/blocks/vref_tb.sp`, schematic): at ss_cold the 0 to 31
change left vref0 at 897 mV and vref1 at 891 mV 59 ns later, 149 and 155 mV short of the
1045.7 mV tap. The bench reads settling against that level, so its 54.5 ns figure meant
nothing there. The ladder itself was exact (dc taps within 0.7 mV, steps 12.30 mV), and the
other crossed corners reached their taps within 11 mV (the samplers' kickback) and settled
in 18 to 30.5 ns.

Cause: each TG of the tree passes a level between about 0.66 and 1.05 V. At ss, -40 C and
1.71 V both of its devices are below threshold there. At code 16 (861 mV) the output TG's
NMOS has a threshold of 0.91 V with its body effect against 0.85 V of gate drive, and the
PMOS 1.10 V against 0.86 V (ss: 0.79 and 0.81 V). One leaf TG (n 6 / p 12 um) measured by
dc injection in a scratch deck is 0.56 to 1.5 kohm over that range at ss, and 0.51 to 49
kohm at ss_cold, worst at 0.95 V.

Fix (made in `xschem/vref.sch`): every TG of both trees (124 TGs, 248 devices) is built from
low-threshold devices, nfet_01v8_lvt at the present sizes (L 0.15 um) and pfet_01v8_lvt at
L 0.35 um, the least length of that device, with every width and finger count unchanged. The
ladder, the MIM capacitors and the ten code inverters are unchanged. The worst TG of each
level near mid-rail is now, from the leaves to the output, 1.4, 1.1, 0.85, 0.61 and 0.42
kohm at ss_cold (0.93 to 0.28 kohm at ss). The change was first simulated in a scratch copy
at all seven corners, which gave exactly the figures below.

Output resistance of vref0 by dc injection of +-0.5 uA (scratch deck, schematic, kohm):

| code | 0 | 8 | 16 | 24 | 28 | 31 |
|---|---|---|---|---|---|---|
| ss_cold, before | 4.5 | 7.4 | 37.7 | 119.4 | 86.4 | 37.8 |
| ss_cold, after | 3.8 | 4.5 | 6.0 | 7.3 | 6.7 | 6.2 |
| ss, before | 4.9 | 6.0 | 7.8 | 7.9 | 7.1 | 6.6 |
| ss, after | 4.4 | 4.8 | 5.3 | 5.9 | 6.0 | 6.0 |
| tt, after | 3.4 | 3.6 | 3.9 | 4.4 | 4.6 | 4.7 |
| ff, after | 2.7 | 2.8 | 3.0 | 3.2 | 3.4 | 3.5 |

Bench figures on the schematic, before and after the change. The locked corners come from
`.venv/bin/python -m wendqs.spice --corner C benches/blocks/vref_tb.sp` (after) and the
same bench on the netlist before the change (before). The crossed corners come from `make
crossed` (before) and `.venv/bin/python -m wendqs.crossed --blocks vref,rx_strobe` (after).
Settling is the worst of the six changes to half a step; "from the tap" is vref0 59 ns
after the 0 to 31 change, less the tap's dc level.

| corner | settling before (ns) | settling after (ns) | from the tap before (mV) | from the tap after (mV) |
|---|---|---|---|---|
| tt | 31.5 | 20.0 | 9.1 | 9.0 |
| ss | 33.5 | 29.0 | 7.7 | 7.6 |
| ff | 25.0 | 13.5 | 11.3 | 10.3 |
| ss_cold | none | 32.5 | **-148.7** | 6.2 |
| ff_hot_low | 18.0 | 17.5 | 11.0 | 10.1 |
| ss_rclow | 27.0 | 23.0 | 10.2 | 9.6 |
| ff_rchigh | 30.5 | 18.0 | 8.4 | 8.6 |

Every step stays at 12.95 / 12.30 / 13.60 mV at tt / ss / ff (12.30 mV at the three crossed
corners at 1.71 V, 13.60 mV at ff_rchigh), the dc taps within 0.76 mV of their ideal levels
at every corner (ff_hot_low, the leakiest, included), and the ladder current at 165 / 131 /
207 uA. The mid-scale change (15 to 16, every bit flips) now settles within half a step in
at most 3 ns at tt, ss and ff and 4 ns at the crossed corners, against at most 1.5 ns at tt,
ss and ff before.

The longer PMOS adds gate charge to the code pins. It was measured in a scratch deck that
ramps one code pin from 0 to VDD in 0.2 ns with the other bits held low or high, and divides
the charge drawn by VDD (the worse of the two patterns, pF):

| pin | tt before | tt after | ss before | ss after | ff before | ff after | ss_cold before | ss_cold after |
|---|---|---|---|---|---|---|---|---|
| bit 0 | 0.211 | 0.269 | 0.210 | 0.277 | 0.216 | 0.274 | 0.196 | 0.226 |
| bit 1 | 0.143 | 0.184 | 0.143 | 0.190 | 0.146 | 0.187 | 0.133 | 0.153 |
| bit 4 | 0.049 | 0.061 | 0.050 | 0.064 | 0.050 | 0.062 | 0.047 | 0.052 |

Bit 0 carries 58 to 67 fF more at tt, ss and ff (27 to 32 %), about 0.1 pC more charge a
transition. The 0.28 pF given for bit 0 before this change (`vref_lean.md`) was not measured
this way, and this deck gives 0.21 pF for the netlist before the change. Each code inverter
now drives about 0.27 pF of complement gates at bit 0 and its output still rises (10 to 90 %) in
at most 0.86 ns.
