# sampler bench: a false operating point at sf_cold

**Seen.** In `make sampler-corners` at commit dce5b1a (schematic samplers), at
sf models with 1.89 V and -40 C (sf_cold), four of the five mismatch samples
stopped before the trim with "the ladder's taps do not increase with the
code", and the fifth found no data crossing near its strobes. The ladder's taps
read 916 to 962 mV, where they belong at 734 to 1156 mV. The blocks bench's
sampler figures at the same corner (separate decks) were normal.

**Cause.** The sampler bench's operating point, not the samplers or the ladder.
`benches/sampler.sp` ran with `bypass=1` and KLU. At sf_cold ngspice's dynamic
gmin stepping failed, and true gmin stepping then settled on a false solution
that draws 255 mA from the supply, with both outputs of S0 at 0.625 V. Every
point of the trim starts its transient from such an operating point, so each
one was void. The same deck and mismatch sample with `bypass=0` converges by
dynamic gmin stepping to the right point (238 uA, taps 734 to 1156 mV), and so
does the vref block alone with bypass on.

**Fix.** `benches/sampler.sp` turns device bypass off. The bench's own check of
the ladder's taps caught the false point, and stays. In `make
sampler-corners` at commit 11c2a23 every one of the five samples at sf_cold
then trimmed (worst trimmed offset 82.3 mV, 102 to 145 CPU s a sample). At tt
the change moved sample 13 of the CI draw from 86.04 to 86.10 mV and added
about 12 % to its CPU. Bypass had also moved the trim elsewhere: at sf_hot
and fs_cold the same samples' trimmed offsets changed by up to 15 mV either
way, a code or two.

**Held by.** The `sampler_sf_cold` bench of `signoff/wendqs.toml` runs the trim on
one mismatch sample at sf_cold, and its row `sampler_sf_cold_trims` needs that
sample trimmed.
