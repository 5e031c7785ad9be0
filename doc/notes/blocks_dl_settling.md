# Delay line: the delay settles for several ns after an upper-bit change

**Seen.** The first delay map of the blocks bench ran `benches/dl_map.sp` with the method of
`benches/dl.sp`: each code is measured on the first strobe edge launched at least 1 ns after the
code changes. Where two slices shared a code, the slice that had stepped into it and the slice
that had warmed up at it for 20 ns disagreed: 2.0 ps (rise) and 4.6 ps (fall) at code 128. The
end-to-end runs on the whole lane (`lane.map_run`, 4.5 ns a code) then missed the map by 12 ps
at codes 128 and 255 on both routes.

**Cause.** After a change of the upper code bits the line keeps drifting for several ns.
Delay measured 1 ns after the change, minus the delay 12 ns after it (delay line alone, tt,
`/tmp` runs of `dl_map.sp` with `tsettle` 1 and 12 ns):

| change | rise (ps) | fall (ps) |
|---|---|---|
| 2 -> 3, 6 -> 7, 14 -> 15, 30 -> 31 | -0.1 | -0.1 |
| 15 -> 16, 31 -> 32, 223 -> 224 | -0.3 to +0.4 | -0.2 to +0.4 |
| 63 -> 64 | +0.6 | -1.2 |
| 127 -> 128 | -2.0 | -5.5 |
| 191 -> 192 | -5.2 | -12.4 |

At 127 -> 128 the error is 1.9 ps (fall) after 3 ns, 0.4 ps after 6 ns and under 0.1 ps after
12 ns. Training waits 64 ns after every code change, so the settled delay is the one that
counts. `benches/dl.sp` measures every code 1 ns after its change, so its steps next to codes
64, 128 and 192 carry this error (for example its 191 -> 192 step reads about 5 ps low).

In the whole lane the drift is slower still. At tt, with the code stepped 0 -> 128 in the
lane's 4.5 ns map slots, the sampler clock's phase moved by 15 ps over the 9 ns after the
change. At ss, after 128 -> 255, it was still moving by about 1 ps a ns 15 ns after the change.

At ff the fall delay at code 191 reads 2797.1 ps 1 to 8 ns after a 190 -> 191 change and
2788.4 to 2789.1 ps after 12 ns or after 20 ns at the code from the start, although only bit 0
changes there. The settled fall delay at 191 lies 6 ps below that at 190.

**Fix in the bench.** `dl_map.sp` gives a code whose bit 5, 6 or 7 changes 12 ns before its
edge (`tcarry`), and 1 ns to every other code; the seven such codes cost about 80 ns of
simulated time in all. Where two slices share a code, the later slice's reading (20 ns at the
code) is kept and the two must agree within 10 ps. The largest disagreement is printed as
`dl_slice_overlap_ps`: 1.4 ps at tt, 0.7 ps at ss and 7.4 ps at ff, the last at code 191.
The end-to-end figures come from one lane run a code, with the code held from the start.
