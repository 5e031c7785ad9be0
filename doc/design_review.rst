wendqs: design review
=====================

Before design work the plan was reviewed by readers who had no part in it and
had only the requirements and the plan. They worked concrete cases through it
(headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run) and reported faults that they could
show. The plan was then fixed. A second reading of the plan (S1 to S5), a
reading of the first transistor lane (W1 to W7), a reading of the revised
plan (V1 to V5), a reading of the drawn delay line, the flow and the Liberty
view (X1 to X7), a reading of the revision that answered it (Y1 to Y5) and
readings of the plans for reads (Z1 to Z5) and the master DLL (L1 to L5),
a reading of the landed slice (T1 to T8) and of the revision that answered it
(U1 to U5), and readings of a second read plan (Q1 to Q5) and of DBI-AC (D1 to
D5) followed, each entered here in the project's words.

Each row names the test or run that covers it. Where it is not built yet, the
row says so and names the pending row on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run that covers it
   * - R1
     - critical
     - The ladder spans only +-190 mV while the eye is about 1.5 V, so a vref
       scan at the eye centre never fails and both codes end at the top; one
       self-synchronising checker over both samplers' bits counts S0's errors
       against S1 too.
     - Trim each sampler's tap at the data crossing (strobe parked at a
       crossing code, 1010 then 0101, each code the mean of its two 50 %-ones
       codes); two checkers, one per sampler.
     - Logic bench (``python -m wendqs.logic``, row ``logic_bench``): offsets
       of +25 and -25 mV in both orders, trimmed taps 4 codes apart. Sampler
       bench (``sampler``, 20 mismatch samples at tt): the trim on transistors
       leaves up to 72.5 mV (``signoff sim`` on d6ce660), because the sampler's decision instant moves with
       the reference level; the stretch row ``sampler_offset`` is unmet and
       listed (``sampler_offset_trim``).
   * - R2
     - critical
     - A 4-code coarse scan skips the 25-80 ps failing band between eyes at ss,
       so two eyes merge and the widest run is centred on a crossing.
     - Scan every code; re-find each edge within +-8 codes; reject a passing
       run longer than the crossing pitch.
     - Logic bench: ss-, tt- and ff-like delay maps at ten code-0 phases each,
       trained within one code of the reference centre and exactly at the
       middle of the edges found again. ``make logic-sweep`` (1 UI in 10 ps
       steps, three maps, both routes): 300 of 300 trained, worst error one
       code (``doc/logic.md``).
   * - R3
     - critical
     - Codes turned into sampling times from the delay line alone miss the
       strobe receiver, buffers, the StrongARM's decision instant and the TX
       q/qs skew: 120-240 ps in all, so the lane samples off centre.
     - Measure the strobe-to-decision map end to end with the lane's loads;
       DQS_t and DQS_c each leave through a replica of the final 2:1 driving a
       tx_drv pair like DQ.
     - ``blocks`` bench: the delay map at every code plus end-to-end offsets on
       the whole lane at codes 0, 128 and 255 per route (largest residual
       1.6-3.7 ps at tt, ss and ff). ``lane`` prints predicted and measured
       centring at every corner (worse sampler: predicted -14.6 / -13.3 / -17.4
       ps, measured -18.1 / -18.6 / -18.7 ps at tt / ss / ff); row ``centring``
       met.
   * - R4
     - major
     - 1.8 UI of range at ff leaves no room for a run bounded on both sides in
       10-17 % of strobe phases: NO_EYE on a good channel.
     - Range >= 2.0 UI at ff with every code scanned, 8-bit code.
     - ``dl`` bench on the drawn line's extraction, which every bench of the
       lane now simulates (CI run): 2.05 UI at ff (2.41 UI at ss). ``dl_ends``
       (``signoff/delay_line.toml``, extracted): 2.05 UI at ff. The bare
       schematic reached only 1.68 / 1.50 UI at tt / ff, and the lane's
       training ended NO_EYE there (delay_line_second_design.md).
       Logic bench and ``make logic-sweep`` with the ff-like map. The crossed
       corners were not run on the second design (pending
       ``delay_line_crossed``).
   * - R5
     - major
     - MIM fine loads move +22/-19 % with the cap corner while a coarse stage
       moves about 5 %, so coarse boundaries step backwards at ss.
     - Every code step adds the same MIM unit (coarse and fine alike), so every
       step is >= 0 at every corner.
     - ``dl`` bench on the extraction (every unit its own gate, the code bits
       spread over all 16 stages, CI run): every carry into code4 steps back,
       smallest step -5.7 ps at ss and -8.5 ps at ff, 15 steps below zero at each
       corner (pending goal ``spec.dl_min_step``; the schematic with estimated
       plate loads was monotonic at ff).
   * - R6
     - major
     - S0 launches on the strobe's rising edge while the demux's divided clock
       from the same edge races it: hold -110 ps, setup -210 ps.
     - S0's output is retimed by a latch open while the strobe is low; divider
       on the rising edge.
     - ``benches/blocks/deser_tb.sp`` with 110 ps and 300 ps decision delays at
       tt, ss, ff and the four crossed corners (0 errors); the lane's PRBS7 at
       every corner (row ``prbs_long``).
   * - R7
     - major
     - A self-synchronising checker cannot find the bit slip: every 16-bit
       window of PRBS7 is legal, so words come back rotated.
     - A framing step with 16'h00FF and slip until 8 words match, else NO_LOCK.
     - Logic bench: channel latencies 0 to 15 bits, rx_word equal to tx_word at
       each; corrupted framing ends in NO_LOCK. The lane compares words at one
       fixed latency.
   * - R8
     - major
     - The 50 ps centring row had no budget: one whole step, half the duty
       error and the model's transfer error all add.
     - Centring budget: step + half the duty error + transfer error; the
       earliest bounded eye; margin takes a whole step.
     - Row ``centring`` at ss on the logic's codes: 18.6 ps. ``lane`` prints
       each sampler's predicted and measured centring.
   * - R9
     - major
     - The open-ended route is a lumped RC; crosstalk is charge sharing and the
       eye about 1.5 V, so "segment B off" moves the margin by only 7 ps and no
       row catches it.
     - Voltage budget on the lumped RC; the model-moving fault is segment B's
       predriver fed the data's complement.
     - Fault ``segment_b_complement``
       (``tests/faults/segment_b_complement.patch``, fails
       ``spec:margin_long``): the long route has no swing, and ``blocks``
       prints a margin of -0.043 UI from the edge runs alone (about 1 CPU-
       minute a corner). "B stuck off" stays a known miss.
   * - R10
     - minor
     - The energy floor was taken as 0.5 C V^2; PRBS rises on a quarter of the
       bits, so it is 0.25 C V^2, about 1.0 pJ.
     - Energy budget: floor 1.0 pJ, target <= 2.5 pJ/bit with the strobe's
       share.
     - ``lane`` prints ``energy_pj_per_bit`` and each supply's share (stretch
       row ``energy``: 4.38 / 4.09 / 4.81 pJ/bit; target unmet, pending
       goal ``spec.energy``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run that covers it
   * - S1
     - major
     - At ss the crossing slews at about 9.5 mV/ps, so the +-190 mV ladder
       reaches only +-20 ps of strobe position; one delay code cannot suit both
       strobe edges.
     - Trim each sampler at its own crossing code, at the code nearest the
       crossing, searched until 1010 and 0101 both flip inside the ladder.
     - ``train2d`` trims each sampler at its own crossing (``TRIM_CODE`` holds
       both codes). Logic bench: every map case checks that S1's crossings lie
       one duty error from S0's; the sampler bench runs the same trim on
       transistors. The lane at ss prints the slowest crossing slew, 10.8
       mV/ps.
   * - S2
     - major
     - The flow times the logic alone: an assumed I/O delay hides a setup miss
       on TX and a hold race on RX.
     - tx_ser captures d0..d7 on c4's rising edge; deser launches its word on
       ck250's falling edge; the flow's I/O constraints come from their
       characterised timing.
     - Circuits: ``benches/blocks/tx_ser_tb.sp`` and
       ``benches/blocks/deser_tb.sp`` (1.86-1.96 ns setup and 1.90-1.93 ns hold
       to ck250's rise). Constraints: ``make liberty`` characterises d's setup
       and hold against c4 and q's clock-to-output from ck250's fall on the
       transistors at each corner (``lib/``, held equal to the build by
       ``[[rebuilt]]``); the ``flow`` bench writes ``io.sdc`` from the ss and ff
       files (``tests/test_flow.py``). The routed logic meets setup and hold
       at the slow and fast corners with them (``flow`` bench rows).
   * - S3
     - major
     - On a clean channel the jitter-free crossing can fall between two codes:
       every code passes and training ends in NO_EYE.
     - Find crossings with 1010 (each sampler's constant output flips there);
       use PRBS only to qualify the run between crossings; reject runs under
       half a UI.
     - Logic bench: a clean channel whose crossing falls between two clean
       codes trains.
   * - S4
     - major
     - When code 0 lies inside a failing run, the visible part of that run is
       centred 40 ps late, outside the ladder.
     - Codes 0 and 255 bound nothing; park in the complete failing run after
       the eye.
     - Logic bench: code 0 inside a failing run trains at the reference centre.
   * - S5
     - major
     - Changing the delay code with the strobe running leaves a runt on the
       delay line's output and a short ck250 cycle (39 ps and 2.83 ns seen on
       transistors by ``make codestep``).
     - Hold the ck250 counters in reset from before each code change until the
       point has settled.
     - ``seq`` holds them in reset across every change. Logic bench: a runt and
       an extra divider count at every code change, no count corrupted.

The first lane
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run that covers it
   * - W1
     - minor
     - Energy 4.0-4.9 pJ/bit against the 2.5 target, printed as one total.
     - The lane prints each supply's share per bit; the datasheet tabulates it.
     - ``lane`` prints ``energy_v*_pj_per_bit`` at every corner (datasheet,
       Energy by supply).
   * - W2
     - major
     - The delay line's output has 33 ps of duty error at tt, more than the 15
       ps the budget assumes.
     - The model takes the measured duty error where it exceeds 15 ps; the
       delay line is mended to <= 5 ps.
     - ``blocks`` prints the duty error that the model takes (26.2 / 45.0 /
       17.6 ps end to end at tt / ss / ff on the extraction; the model takes the
       measured figure where it exceeds 15 ps). ``dl`` bench on the extraction:
       the line's own duty error reaches -36.9 ps at ss (code 254) and +12.6 ps
       at ff (code 134), CI run (pending goal ``spec.dl_duty``).
   * - W3
     - major
     - The strobe path carries 2.1-3.7 ns of open-loop delay line that the data
       path lacks; supply or temperature drift after training can spend the
       margin unseen.
     - Print the delay line's sensitivity at the trained code; state the
       allowed drift.
     - ``blocks`` prints ``dl_ps_per_pct_vdd``, ``dl_ps_per_10c``,
       ``drift_vdd_pct`` and ``drift_temp_c`` at the long route's trained code
       (datasheet, Drift after training; CI run with the delay line
       extracted: 2.9 % of supply and 248 C at ss, 3.8 % and 30 C at ff).
   * - W4
     - major
     - With every bench added, CI nears 4 CPU-hours.
     - Budget 3.5 CPU-hours, printed stage by stage; the margin fault returns
       from the edge runs; the lane reuses the block runs.
     - ``.ci/run`` prints each stage's wall and CPU time and the total.
       ``blocks`` ends after the edge runs when the eye is closed. With the
       delay line extracted in every bench and the flow added, the last CI run
       took 5.86 CPU-hours, over the budget (pending ``ci_cpu_budget``,
       ci_cpu_extracted.md).
   * - W5
     - minor
     - Project files speak of sessions and of the plan, and several open with
       summaries.
     - Design targets are the datasheet's; files open with a short title.
     - Read over ``signoff/pending``, the benches' scripts, ``Makefile``,
       ``.ci/run`` and ``spice/tx.sp``.
   * - W6
     - minor
     - Kickback ripple on vref is 15 mV p-p at ss against a 12.3 mV step.
     - The sampler bench trims with the real tap tree and decoupling; the lane
       prints the ripple at the decision instants.
     - ``lane`` prints ``vref_ripple_mv``: 4.6 / 4.5 / 6.5 mV at tt / ss / ff,
       under half a step. The sampler bench sees 12.1-12.4 mV p-p on each tap
       over a whole cycle.
   * - W7
     - minor
     - The short route with segment A alone was never simulated on transistors.
     - blocks measures A alone on the short route; a make target runs the
       transistor lane on the short route at ss.
     - ``blocks`` measures both routes (``margin_short``). ``make lane-short``
       at ss: 142 bits with no error, eye 0.979 UI and 1669 mV, centring 22.4
       ps (datasheet).

The revised plan
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run that covers it
   * - V1
     - critical
     - With 33 ps of duty error, S0's and S1's first crossings can straddle
       code 0, so each sampler's own earliest span is a different bit pair.
     - One eye for both samplers: the earliest run clean for both, bounded by a
       crossing of either, never by code 0 or 255.
     - Logic bench: two phases of each map put a crossing within the duty error
       of code 0; all train.
   * - V2
     - major
     - The S5 reset clears the ck250 side of the handshake, so every second
       point reads zero and crossings appear everywhere.
     - The toggles stay out of that reset; the control (clk250, cw since
       revision X) requests each count after the
       settle and takes only that answer.
     - Logic bench: error counts that differ from point to point, each read at
       its own point.
   * - V3
     - major
     - The lane waits for the blocks map: one corner's chain reaches 40-49
       minutes.
     - Delay map in parallel slices, end-to-end offsets at a few codes, lane
       near 200 bits.
     - ``blocks`` and ``lane`` run the sparse map in four runs side by side
       and the end-to-end runs at two codes; the lane's runs go first in the
       pool of cores. ``.ci/run``'s stage table and the signoff log's times
       (run of c346abc: the last lane bench ended 34.5 minutes into the
       signoff stage).
   * - V4
     - major
     - A Python call per strobe edge makes the logic bench take 8-23 CPU-
       minutes.
     - The bit-level lane is a behavioural SystemVerilog model reading the
       model's tables.
     - ``tb/lane_model.sv``; the logic bench takes about 200 CPU-seconds.
   * - V5
     - major
     - At ff a crossing in the middle of an 18.7 ps step leaves no code where
       both patterns flip: NO_TRIM on a good channel.
     - Trim at the code nearest the crossing on either side, then retry at the
       crossing on the other side of the run; step <= 17 ps at ff.
     - Logic bench: the ff map with an 18.7 ps step straddling a crossing
       trains. ``dl`` bench on the extraction (CI run): largest step 9.6 /
       10.5 ps at ss / ff.

The drawn delay line, the flow and the Liberty view
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run that covers it
   * - X1
     - critical
     - The routed logic misses setup at the slow corner by 1.44 ns: the
       register port's decode, the lane settings timed as if c4 captured
       them, train2d's step decode and the ck250 saturating add, all at
       250 MHz.
     - Control on the 125 MHz word clock cw, the register port registered
       both ways, the lane settings constrained as static levels inside the
       settle, ck250 keeping only the checkers, framing and gearbox_rx.
     - ``flow`` bench rows ``flow_setup``, ``flow_hold`` and
       ``flow_violations`` (CI run of 58ab307: +0.213 ns, +0.107 ns, 0
       violations; -1.437 ns before); logic bench settle check in
       every case (no count within 72 ns of a setting's change); the register
       tests of ``tests/test_logic_rtl.py`` through the registered port.
   * - X2
     - critical
     - A fresh-clone CI run passed its 120 minutes: six 256-code delay maps
       in blocks and lane, a load of 23 on 8 cores, the flow started an hour
       in and routed on one thread.
     - The strobe-to-decision map on 46 codes (the sparse map); dl at ff on
       codes 0 and 255; every simulation takes a core of one pool shared by
       all benches and configurations; the flow on the threads its stages
       can use; the configurations side by side.
     - ``.ci/run``'s stage table, peak load and 2-core estimate
       (run of 58ab307: 72.9 minutes, 8.50
       CPU-hours, peak load 10.57; the CPU budget is still missed);
       ``dl`` prints ``map_model_err_ps`` at ss (goal 5 ps);
       ``make map-compare`` (``doc/notes/sparse_delay_map.md``).
   * - X3
     - major
     - The Liberty view holds 21 of the macro's 50 signal pins, no supplies
       and area 0, and signoff's liberty check never reads it.
     - Every pin, pg_pins and area; ``signoff/liberty.toml`` gives the view
       to signoff's checks.
     - ``signoff run signoff/liberty.toml``: signoff's liberty check on the
       three files and the Verilog view (``lib/wendqs_lane.v``); the settings
       bench (row ``setting_cap``) stands in for the logic and arcs checks,
       which signoff cannot serve on this macro (``liberty_arcs`` on
       ``signoff/pending``, a tool row).
       ``tests/test_liberty.py::test_user_netlist_links_every_port`` links a
       netlist of every port in OpenSTA against each file;
       ``tests/test_flow.py`` shows the flow's I/O constraints unchanged.
   * - X4
     - critical
     - The strobe path's 3.6 to 4.8 ns of open-loop delay moves -58 ps per
       1 % of VDD at ss and -56 ps per 10 C at ff, so a small droop or
       warming after training spends the margin.
     - The datasheet states the retraining interval, and the logic bench
       retrains a running slice; beyond that, the master DLL.
     - ``blocks`` prints the drift figures and ``retrain_interval_s`` at
       every corner (``wendqs/retrain.py``, ``tests/test_retrain.py``), and
       the datasheet's "Retraining" section gives the interval. The logic
       bench's retraining cases (a running slice retrained undisturbed and
       after a +116 ps drift, every word exact before and after the window)
       pass. The DLL is not built yet (``dll`` on ``signoff/pending``).
   * - X5
     - minor
     - The model's sampler noise is an assumed 1 mV rms.
     - The sampler bench measures it and the model takes that figure.
     - The sampler bench prints ``noise_mv_rms`` (0.301 mV at tt, first
       mismatch sample); ``blocks`` measures the noise at its corner, hands it
       to the model for every margin and prints ``noise_mv_rms``
       (``tests/test_sampler_noise.py``, ``tests/test_model.py``).
       ``make sampler-corners`` gives the samplers' figures at sf and fs
       (datasheet), and row ``sampler_sf_cold_trims`` holds the trim at sf,
       1.89 V, -40 C in CI.
   * - X6
     - minor
     - The model imports from the lane bench's script, and the eye, trace
       and margin-scan plots predate the extraction.
     - Constants and the ngspice runner in one lower module; plots redrawn
       from one CI run.
     - ``tests/test_imports.py`` (the model imports neither bench script,
       and no import circle is left; a planted one is caught);
       ``make plots-ci RUN=<clone>`` draws the four plots from one CI run,
       each naming it (``tests/test_plots.py``).
   * - X7
     - major
     - The strobe's routes couple to PRBS neighbours, putting 22 ps peak to
       peak of jitter on cks in the lane at ss, which the budget lacks.
     - blocks measures the strobe pair's crosstalk responses and the model
       adds the strobe's jitter to the budget.
     - ``blocks``' strobe runs (``benches/strobe_edges.sp``) give ck's shift
       for each neighbour edge on both routes; the margin rows take half the
       worst spread on each side (20.2 / 26.6 ps at tt / ss, long route); the
       lane prints ``cks_wander_pred_pp_ps`` and ``cks_wander_pred_rms_ps``
       beside the measured wander (tests in ``tests/test_blocks.py``,
       ``tests/test_model.py``, ``tests/test_lane.py``). The prediction
       misses the delay line's gain on ck's shifts (13 % at tt) and the
       neighbours' worst phase (7 %), so ``strobe_crosstalk`` stays on
       ``signoff/pending``.

The revision for CI and the clock domains
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run that covers it
   * - Y1
     - critical
     - A clock-presence toggle that flips on every ck250 rise is a 125 MHz
       wave that cw samples at one phase, so it never sees it change.
     - The toggle changes every fourth ck250 cycle (``rtl/rx_meter.sv``).
     - Logic bench (``python -m wendqs.logic``, control on cw): every trained
       case passes step 1 and trains; the no-strobe and strobe-lost cases end
       in NO_CLOCK; the registers test (``tests/test_logic_rtl.py``) ends in
       NO_CLOCK with no ck250.
   * - Y2
     - major
     - rx_word captured into cw at the same rate sits at a phase set by the
       route, the code and drift.
     - rx_word and rx_valid stay on ck250 (``rtl/rx_meter.sv``); the flow's
       constraints time them against ck250.
     - Logic bench latency case: framing again at eight channel latencies,
       200 words back equal and in order at each; ``flow`` bench.
   * - Y3
     - major
     - With an 18-code map CI still needs about 4.4 CPU-hours: dl's full
       sweeps at ss and ff, the dl_step fault's map, the sampler and the
       flow.
     - dl at ff prints the range from codes 0 and 255, the ff step is
       ``make dl-ff`` (recorded in the datasheet), each bench's minutes
       follow its measured CPU.
     - ``.ci/run``'s stage table (run of c346abc: dl 2,940 CPU s at ss
       and 107 at ff, the faults 4,550 CPU s); the CPU budget is on
       ``signoff/pending`` as ``ci_cpu_budget`` while it is missed.
   * - Y4
     - major
     - With the control on cw the checkers' saturating add stays on a 4 ns
       cycle.
     - Counts without saturation; the mismatch bits and the bits registered,
       then summed and registered, then added with the carry out of the low
       four bits registered (``rtl/prbs7_check.sv``); the answer taken from
       the count registers.
     - ``tests/test_logic_rtl.py`` checker tests (a clean stream counts no
       error, one flipped bit three, stuck streams every bit); logic bench;
       ``flow`` bench ``flow_setup``.
   * - Y5
     - minor
     - At 8 ns a control cycle training at ss grows past 100 us.
     - The settle stated in ns (registers in cw cycles of 8 ns); the
       counters released one cw cycle before the settle ends, so that no
       count opens within 72 ns of a setting's change at the logic's pins
       (64 ns, and 8 ns that the flow allows the settings to the pins); the
       crossing scan steps 4 codes and scans every code where a coarse point
       flipped (``rtl/train2d.sv``).
     - Logic bench: every case fails where a window opens sooner (none of
       15,913 did; least 76.0 ns); ``tests/test_logic_rtl.py``: the known
       least (75 to 81 ns) and a planted early release
       (``tests/cases/logic/settle_early.patch``) caught. Training time:
       ``blocks`` ``train_time_us`` in CI; ``make logic-sweep``, recorded in
       ``doc/logic.md``: 300 of 300 trained, 63.2 to 103.9 us, one phase
       over 100 us (ff, long route, a trim moved to the far side of the
       run). The settle was later taken to the oldest decision that a count
       uses (T2, U5).

The landed slice and its revision
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run that covers it
   * - T1
     - major
     - The strobe stops during a point: the point times out (NO_CLOCK) with
       its request unanswered. A training started while the strobe is still
       absent raises ``hold`` and times out in the clock check with ``hold``
       high, so once the strobe returns ``ck250`` can never answer, and every
       later training ends NO_CLOCK until ``rst_n``.
     - ``seq`` drains a request left open: at the next point it lowers
       ``hold``, waits for the stale answer with the answer timer (half the
       window in force plus the margin), drops it, then takes the point
       (``PT_DRAIN`` in ``rtl/seq.sv``). Only an answer that never comes is a
       time-out.
     - Logic bench case "strobe lost in a point, training again without it,
       then with it": NO_CLOCK, NO_CLOCK again, then TRAINED at the codes of
       an undisturbed run. The RTL before the fix ends the last training in
       NO_CLOCK on the same bench.
   * - T2
     - major
     - Counting opened 76 ns after the settings' registers changed, but the
       first counted errors are checked against a PRBS7 history of earlier
       decisions: with the deserialiser's byte latency the oldest decision
       that a count used came about 55 ns after the pins changed, against
       64 ns.
     - The settle runs from the change at the lane to the sampling edge of
       the oldest decision that a count uses: SETTLE 10 ``cw`` cycles, and
       the framing count opens three ``ck250`` cycles after the checkers'.
       The bench delays every setting by the 8 ns that the flow allows it.
     - Logic bench: each count's settle measured from decisions tagged in
       the lane model, every case failing below 64 ns, the least printed as
       ``settle_min_ns`` and held by a ``[[goal]]`` (at least 64);
       ``tests/test_logic_rtl.py``: the known least and the planted early
       release (``tests/cases/logic/settle_early.patch``) caught. Training
       time: ``blocks`` ``train_time_us`` at tt, ss and ff in CI;
       ``make logic-sweep`` (``doc/logic.md``).
   * - T3
     - minor
     - ``en_b`` went from CTRL straight to its pin, so a CTRL write during
       training moved segment B inside a count. SETTLE = 0 opened counting
       20 ns after a change.
     - ``en_b`` is loaded into its pin register only at a point's code
       change and in the sequencer's reset step. SETTLE is clamped to 10.
     - Logic bench case "CTRL written all through training, SETTLE written
       0": SETTLE reads back 10, no setting changes inside any count (a check
       of every case); the registers test: ``en_b`` moves at the pin only in
       the reset step.
   * - T4
     - minor
     - The asynchronous clock groups left the answer bus (56 bits,
       ``ck250`` to ``cw``) and ``window``, ``slip`` and ``hold`` (``cw`` to
       ``ck250``) with no bound in the flow.
     - The clock groups are gone; every ``cw``/``ck250`` crossing has a
       ``set_max_delay -ignore_clock_latency`` (OpenSTA's form of
       ``-datapath_only``): the answer bus, ``window``, ``slip`` and the
       synchronisers' inputs 8 ns, ``hold`` 4 ns; no hold check between the
       two clocks. The flow's crossing report (``flow/crossings.tcl``) stops
       the run on a crossing with no bound.
     - ``flow`` bench: setup and hold met at both corners with the bounds,
       every crossing's slack in ``6_crossings.rpt``; ``tests/test_flow.py``
       (the bounds on a small netlist, an unbounded crossing and a renamed
       register fail).
   * - T5
     - minor
     - The strobe's receive pad swung -0.27 to 1.93 V at ss and DQ's -0.15 to
       1.85 V; no bench reported it, and the datasheet did not compare it with
       the kit's rating.
     - The lane prints each pad's lowest and highest voltage at every corner;
       the datasheet states them against the kit's device ranges. The receive
       pads exceed them, most at ff; the overshoot is not reduced yet.
     - ``lane`` at tt, ss and ff (``pad_*_min_v``, ``pad_*_max_v``); the
       overshoot: not built yet, ``pad_voltage_rating`` on
       ``signoff/pending``.
   * - T6
     - major
     - The README opened on a trim that cancels each sampler's offset, while
       20 mismatch samples leave 66.5 to 86.0 mV against 15 mV and the lane's
       trained taps sit below the crossing level.
     - The trim stays as built (U1 to U3); the README and the datasheet
       state what it achieves.
     - ``sampler`` bench, 20 samples (stretch row ``sampler_offset``);
       ``lane`` at tt, ss and ff (``vref0_minus_crossing_mv``,
       ``vref1_minus_crossing_mv``).
   * - T7
     - minor
     - The same commit's CI took 24 minutes and 2.71 CPU-hours on one
       machine and 72.9 minutes and 8.50 CPU-hours on another, and the CPU
       note named only the slower.
     - ``.ci/run`` times a fixed reference deck (``benches/reference.sp``)
       alone before the sign-off stage and prints the total CPU in its units
       too; the CPU note compares runs in those units. A run that waits for
       the pool says so once, with the runs ahead of it; ``make lane`` shows
       the bench's log while it runs.
     - ``.ci/run``'s stage table; ``tests/test_reference.py``,
       ``tests/test_cores.py``.
   * - T8
     - major
     - The lane's neighbours switched 0.45 ns after each grid point at every
       corner, so they lined up with the victim's and the strobe's edges
       only at tt. The strobe's wander at ``cks`` (39 / 23 / 2.4 ps) was
       that of whatever phase the bench gave.
     - The lane places its neighbours on the victim's own TX pad crossings
       at each corner, from the edge run (the TX delay less the neighbour's
       own source-to-pad delay); the model's agreement eye takes the same
       phase; the lane prints the alignment and the wander at ``ck`` and
       ``cks``.
     - ``lane`` at tt, ss and ff: neighbours within 2 ps of the victim on
       the DQ and DQS_t routes, rows met, wander printed; the datasheet gives
       it at the old phase and the aligned one. The budget's term for it is
       pending (``strobe_crosstalk``).
   * - U1
     - critical
     - A trim taken where both patterns' codes meet reaches about 3 ps of
       strobe; at a 4.6 ps step about 12 % of good trainings at tt would end
       NO_TRIM.
     - Withdrawn before it was built: the trim stays as built.
     - Nothing to run; the trim as built is covered as in T6.
   * - U2
     - major
     - Inside the ladder the meeting cancels slope and instant only if the
       sampler decides rising and falling data alike; the bench shows 23.4 /
       26.3 ps, about 17 mV of error.
     - Part of U1's withdrawal.
     - As U1.
   * - U3
     - major
     - Two brackets double the trim and take training to about 110 us.
     - Part of U1's withdrawal.
     - ``blocks`` ``train_time_us`` in CI, with the trim as built.
   * - U4
     - major
     - "Judged on a fresh-clone run" only picks the faster machine.
     - The budget stays 3.5 CPU-hours on the run's own machine; runs
       compare in reference-deck units.
     - ``.ci/run``'s stage table; ``doc/notes/ci_cpu_extracted.md``.
   * - U5
     - minor
     - A rule on the first counted decision alone still lets a 55 ns
       decision count through the PRBS7 history, and an ``en_b`` write in a
       hold's last cycle reaches the pins about 14 ns before the first
       counted decision.
     - The settle runs to the oldest decision that a count uses; ``en_b`` is
       loaded at a point's code change and in reset only (T2, T3).
     - Logic bench ``settle_min_ns``, with the history and the framing
       words in each count's oldest decision; the CTRL-write case.

Found in the built slice
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run that covers it
   * - B1
     - major
     - Below 2 UI of range (1.31 UI at ff, 1.89 V, 125 C) most phases leave no
       sampler two crossings: NO_EYE.
     - Without a pitch, the eye ends at the range's end.
     - Logic bench, maps of short range; ``make lane-hot``.
   * - B2
     - major
     - The view's q7 arc was up to 102 ps early: deser's word latch takes S1's
       last bit as S1 decides it, and the bench moved d early.
     - q characterised on two samplers, PRBS7, bounding drive.
     - Row ``q_view_margin`` (``signoff/liberty.toml``).
   * - B3
     - minor
     - vref's settling figure was for opposite steps of both taps; one tap
       stepped full scale alone takes 72 ns at ss.
     - Figures narrowed; not built.
     - Pending row ``vref_single_tap_settle``.

Plans not built yet: reads and the master DLL
---------------------------------------------

The read direction (Z1 to Z5, then Q1 to Q5), DBI-AC (D1 to D5) and the
master DLL (L1 to L5) are plans; no part of any is built. Each finding is
answered in the plan, and each row's test is the bench that the plan names
for it: the read lane and ``rx_gate`` bench for Z1 to Z4, ``.ci/run``'s stage
table for Z5, the ``dll`` bench for L1 to L3, the ``dl`` bench with the loop
locked for L4, and the stage table for L5. For the second read plan: the read
lane's bit errors at ss and a logic-bench case on the read path's map (Q1),
the write lane's rows with a read burst between writes (Q2), the read lane's
pulse count and widths a burst (Q3), a logic-bench gate training over round
trips of 2 to 12 ns with the ``rx_gate`` bench at ff (Q4), and the stage table
with the read lane as a bench of its own (Q5). For DBI-AC: a logic bench of
nine behavioural lanes at different codes and latencies (D1), the flow on the
byte's logic at both corners (D2), logic-bench mode changes in run and every
sent word compared bit for bit with a bit-serial reference (D3, D4), and a make
target of nine drivers on one supply (D5). The DLL's rows are on
``signoff/pending`` (``dll``); the reads and DBI-AC wait for it.
