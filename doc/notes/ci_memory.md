# CI: ngspice runs killed for memory

Failure: two CI runs on 2026-12-20 lost runs to the kernel's out-of-memory
killer, and each bench that owned one failed with "ngspice failed" and a log
that stops in the middle of the transient. The first run lost `dl` at ss and
`lane` at ff (other jobs shared the machine then), the second `lane` at ss
with CI alone on it. The machine has 23 GB.

Cause: a run of the whole lane deck (`benches/lane.sp`: the end-to-end
points and the lane itself) holds about 0.97 GB. `blocks` and `lane` ran four
ngspice runs at once at each of three corners, `dl` began with a lane run at
each of its two corners, and the flow, the sampler samples and the logic
bench ran beside them, so the runs of the lane deck alone could ask for more
than 20 GB.

Fix:
- The lane decks save only the vectors that they write (`.save`). A run of
  the end-to-end point at ss then held 0.84 GB, and wrote a byte-identical
  `lane.dat`.
- `dl` drives the delay map with a clean strobe (40 ps edges, no duty error)
  and runs no lane deck.
- `blocks` runs three ngspice runs at once and `lane` two (`--workers` in
  `signoff/wendqs.toml`), and their time-outs are 90 minutes.

In the CI run that followed, memory in use peaked at 14.5 GB (sampled every
30 s) and no run was killed.
