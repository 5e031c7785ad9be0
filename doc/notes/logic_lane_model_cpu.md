# logic: the behavioural lane cost 8 CPU seconds a training

**Seen.** The first cut of `tb/lane_model.sv` took 7.1 to 8.1 CPU s for one
training (about 80 us simulated, 160000 strobe edges), 5.7 s of it in the
model alone. With about 45 trainings the logic bench would have needed
about 6 CPU minutes against its 5.

**Cause.** Icarus runs behavioural code at roughly 0.3 us a statement and
2 us a function or task call, and allocates a frame on every call of an
automatic one. The model had a queue of edges in flight served by its own
process (a wake-up and a delay per edge) and made each decision through three
automatic functions and three calls of `$dist_normal` or `$dist_uniform`.

**Fix.** Each sampler decides when its edge enters the delay line, because the
serialiser writes the data grid 16 ns ahead and an edge takes at most about
4 ns to leave. Only the deserialiser's outputs (`ck250`, `q`) are scheduled at
the exit time, with delayed nonblocking assignments. The decision is written
out in one static task, and noise, jitter and crosstalk come from a table of
4096 `$dist_normal` draws picked by an xorshift. A training now takes 3 to
6 CPU s, and the bench about 200 CPU s (260 with the machine loaded).
