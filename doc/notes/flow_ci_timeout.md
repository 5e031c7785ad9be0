# flow: timed out in CI

Failure: in the CI run of 2026-12-20 the `flow` bench had not finished after
its 40 minutes, so flow_violations, flow_setup and flow_hold gave no value and
the run ended SIGNOFF FAIL. It was still in detailed routing, whose last pass
had reached 0 violations.

Cause: the flow ran on two threads (NUM_CORES was capped at 2 while other jobs
shared the machine) and started beside the lane's benches, which kept the 8
cores busy. Alone on 6 threads the same flow took 12 minutes (713 s wall,
2,793 CPU s).

Fix: four threads at most (`flow/config.mk`) and a 90-minute time-out
(`signoff/wendqs.toml`). `signoff sim signoff/wendqs.toml flow` with them took
2,074 s wall and 2,078 CPU s on an otherwise idle machine and printed 0
violations, -1.437 ns setup and +0.093 ns hold, the same as `make flow` on 6
threads. No whole CI run has been made since.
