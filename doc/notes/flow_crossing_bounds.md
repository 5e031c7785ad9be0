# flow: the cw and ck250 crossings were unbounded

**Seen.** `flow/constraint.sdc` put `{clk250 cw}` and `ck250` in asynchronous
clock groups. The flow then timed none of the paths between `cw` and
`ck250`: the answer bus (`err0`, `err1`, `ones0`, `ones1` and `frame_run`,
56 bits from `ck250` to `cw`), `window`, `slip` and `hold` (`cw` to `ck250`),
and the inputs of the four `sync2` instances. A route of any length there
would have passed, although the handshake allows each of them a few
nanoseconds.

Two tries on the way did not work:

- `set_max_delay -datapath_only` stops OpenSTA 3.1.0 with "Error 563:
  set_max_delay -datapath_only is not a known keyword or flag". Its form of
  the option is `-ignore_clock_latency`.
- A bound added beside the clock groups is accepted with no message but
  changes nothing. After synthesis, `report_checks -from` the `err0` registers
  still showed only their own `ck250` input path and nothing into
  `u_seq.pt_err0`, because a clock group, like a false path, takes precedence
  over `set_max_delay`.

**Fix.** The clock groups are gone. Each crossing has its own
`set_max_delay -ignore_clock_latency`, counted from the launching register's
clock pin with neither tree in it. The table gives each bound with its reason.

| path | bound | reason |
|---|---|---|
| answer bus, `ck250` to `cw` | 8 ns | loaded at the edge that toggles `ack` and taken two `cw` edges after `sync2` first samples the toggle |
| `window`, `slip`, `cw` to `ck250` | 8 ns | changed while `hold` keeps the counters clear, and used no sooner than 20 ns later |
| `hold` to `reset_sync` (`u_meter.u_clear`) | 4 ns | the codes change one `cw` cycle after `hold` rises, and the clear has to reach every counter first |
| `req` and `run` into `sync2` on `ck250`, `ack` and the clock-presence toggle into `sync2` on `cw` | 8 ns | the point's time-out allows one `cw` cycle each |

Hold checks between the two clocks are false paths, because the clocks have
no fixed phase. No path between them is cut for setup: one that no bound
names would be timed as if the clocks were synchronous.

A pattern that matches no register stops the SDC with an error, and
`flow/crossings.tcl` runs after the flow's final report
(`POST_FINAL_REPORT_TCL`). It lists every crossing at both corners against
its bound in `6_crossings.rpt` and the flow log, stops the finish stage on a
crossing with no bound, and times `hold`'s clear through `reset_sync` to the
last counter, which must come within one `cw` cycle.

Note that with ideal clocks (synthesis and placement) OpenSTA still counts
`cw`'s source latency from `io.sdc` (0.13 to 0.23 ns) at the launch of a
bounded path. With the propagated clocks after the tree it counts neither
latency.

**Result.** The flow bench (`signoff sim signoff/wendqs.toml flow`, commit
dfa370d) routed the block with these bounds: 0 violations, +0.184 ns worst
setup and +0.139 ns worst hold over both corners, 11,080 cells. The least
slack of a crossing was +3.20 ns (`hold` into `reset_sync`, slow corner),
and `hold`'s clear reached the last of 132 counters 3.13 ns after `hold`'s
clock edge at the slow corner.
