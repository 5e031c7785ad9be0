# sampler: first cut too slow to resolve

**Seen.** First StrongARM cut (input pair nfet_01v8 W=6 L=0.3, tail W=8): at tt, xa/xb took
250 to 300 ps to split by VDD/2 even with 10 mV of overdrive, so 1 mV could not be resolved
in 400 ps at ss (bench: early form of `benches/blocks/sampler_tb.sp`, trip ramp).

**Cause.** The whole discharge of dp/dn and xa/xb (about 30 fF a side) runs on the input
pair's current, and at a common mode of VDD/2 a 0.3 um pair gives only about 200 uA.

**Fix.** Input pair at L=0.15 with the same W*L (W=12), tail W=16 (later W=32, see
`sampler_aperture.md`); latch pMOS and reset devices narrowed so xa/xb stay light.
Resolution time at 10 mV fell to about 130 ps at tt.
