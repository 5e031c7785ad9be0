wendqs: review of the plan
==========================

Before design work the plan was reviewed by readers who had no part in it
and had only the requirements and the plan.  They worked concrete cases
through it (headroom, range, stability and start-up at the worst corner, the
logic's sequences, the CPU time of the longest run) and reported faults that
they could show.  The plan was then fixed.  A second review of the plan (S1
to S5) came later; its cases are entered here in the project's words.

Each row names the test or run that covers it.  Where that test is not built
yet, the row says so and names the part that will cover it; such parts are
on ``signoff/pending``.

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
       scan at the eye centre never fails and both codes end at the top;
       one self-synchronising checker over both samplers' bits counts S0's
       errors against S1 too.
     - Trim each sampler's tap at the data crossing (strobe parked in a
       failing band, 1010 then 0101, each code the mean of its two
       50 %-ones codes); two checkers, one per sampler.
     - Built: ``vref`` has one tap tree per sampler and the lane sets each
       sampler's code on its own (``benches/lane.sp``; both at mid-ladder
       until the logic exists).  Not built yet: the logic bench case with
       +25/-25 mV offsets and the sampler bench's trim on transistors
       (``logic_bench``, ``sampler_bench`` on the pending list).
   * - R2
     - critical
     - A 4-code coarse scan skips the 25-80 ps failing band between eyes at
       ss, so two eyes merge and the widest run is centred on a crossing.
     - Scan every code; re-find each edge within +-8 codes; reject a passing
       run longer than the failing-run pitch.
     - Not built yet: the logic bench's code-0 phase sweep over 1 UI with the
       ss, tt and ff delay maps (``logic_bench``).
   * - R3
     - critical
     - Codes turned into sampling times from the delay line alone miss the
       strobe receiver, buffers, the StrongARM's decision instant and the
       TX q/qs skew: 120-240 ps in all, so the lane samples off centre.
     - Measure the strobe-to-decision map end to end with the lane's loads;
       DQS_t and DQS_c each leave through a replica of the final 2:1 driving
       a tx_drv pair like DQ.
     - Built: the lane bench measures each sampler's decision instant on the
       whole RX (``benches/lane_tdec.sp``) and the clock phases at every
       mapped code on the whole lane (``benches/lane.sp``), and prints the
       predicted and the measured centring; ``benches/blocks/tx_ser_tb.sp``
       measures the q to qs_t skew (-1.9 to +2.3 ps over every edge at tt, ss, ff).  The
       centring row at ss waits for the logic's codes (``centring``).
   * - R4
     - major
     - 1.8 UI of range at ff leaves no room for a run bounded on both sides in
       10-17 % of strobe phases: NO_EYE on a good channel.
     - Range >= 2.0 UI at ff with every code scanned, 8-bit code.
     - ``benches/dl.sp`` (the ``dl`` bench) prints the range at each corner.
   * - R5
     - major
     - MIM fine loads move +22/-19 % with the cap corner while a coarse stage
       moves about 5 %, so coarse boundaries step backwards at ss.
     - Every code step adds the same MIM unit (coarse and fine alike), so
       every step is >= 0 at every corner.
     - ``benches/dl.sp`` prints the largest and the smallest step over all
       256 codes at each corner.
   * - R6
     - major
     - S0 launches on the strobe's rising edge while the demux's divided
       clock from the same edge races it: hold -110 ps, setup -210 ps.
     - S0's output is retimed by a latch open while the strobe is low;
       divider on the rising edge.
     - ``benches/blocks/deser_tb.sp`` with 110 ps and 300 ps decision delays
       at tt, ss and ff (0 errors) and ``benches/blocks/deser_window_tb.sp``
       (at least 160 ps of hold and 300 ps of setup margin beyond them); the lane's PRBS at every corner (``prbs_long``).
   * - R7
     - major
     - A self-synchronising checker cannot find the bit slip: every 16-bit
       window of PRBS7 is legal, so words come back rotated.
     - A framing step with 16'h00FF and slip until 8 words match.
     - Built: the lane compares the deserialiser's words at one fixed latency.
       Not built yet: framing in the logic and its bench over latencies
       0..15 (``rtl``, ``logic_bench``).
   * - R8
     - major
     - The 50 ps centring row had no budget: one whole step, half the duty
       error and the model's transfer error all add.
     - Centring budget: step + 7.5 ps + transfer <= 42.5 ps; the earliest
       bounded eye; margin takes a whole step.
     - Built: the lane prints each sampler's predicted and measured
       centring.  The row at ss waits for the logic (``centring``).
   * - R9
     - major
     - The open-ended route is a lumped RC; crosstalk is charge sharing and the
       eye about 1.5 V, so "segment B off" moves the margin by only 7 ps and
       no row catches it.
     - Voltage budget on the lumped RC; the model-moving fault is segment B's
       predriver fed the data's complement.
     - Not built yet: the fault ``fault_segment_b_complement`` comes with the
       model.  "B stuck off" stays a known miss.
   * - R10
     - minor
     - The energy floor was taken as 0.5 C V^2; PRBS rises on a quarter of
       the bits, so it is 0.25 C V^2, about 1.0 pJ.
     - Energy budget: floor 1.0 pJ, target <= 2.5 pJ/bit with the strobe's
       share.
     - The lane prints ``energy_pj_per_bit`` (stretch row ``energy``).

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
       reaches only +-20 ps of strobe position; parking one step plus half
       the duty error off leaves no code where the fraction of ones crosses
       one half, and one delay code cannot suit both strobe edges.
     - Trim each sampler at its own delay code, searched near the crossing
       until 1010 and 0101 both flip inside the ladder; bound the ss step by
       the ladder window over the slew.
     - Shown by run: the lane at ss (``signoff run signoff/wendqs.toml``,
       schematic, long route) prints the sampler input's slew through the
       reference at the data crossings, 11.4 mV/ps at the slowest (11.7
       median), so +-190 mV of ladder covers +-16.7 ps of strobe position
       before any offset; the case holds.  The largest delay-line step at ss
       is 20.8 ps (``benches/dl.sp``), inside that 33 ps window, so a code
       whose crossing lies in the ladder exists for each sampler when it is
       searched at its own code.  Not built yet (training logic, sampler
       bench): the rule stands in the pending row
       ``review_trim_at_own_code``.
   * - S2
     - major
     - The flow times the logic alone: tx_ser had no input register and the
       deserialiser's words change just after ck250 rises, so an assumed
       I/O delay hides a setup miss on TX and a hold race on RX.
     - tx_ser captures d0..d7 on c4's rising edge, in latches of its 8:4
       level that close on that edge (a full 4 ns cycle for the logic);
       deser launches its word on ck250's falling
       edge (about 2 ns of setup and hold).  The flow's I/O constraints must
       come from these boundaries' characterised timing.
     - Circuits built: ``benches/blocks/tx_ser_tb.sp`` (capture at tt, ss, ff)
       and ``benches/blocks/deser_tb.sp`` (1.86-1.96 ns setup and 1.90-1.93 ns
       hold to ck250's rise at tt, ss, ff).  Not built yet: the flow's constraints
       (``review_flow_boundary_timing``).
   * - S3
     - major
     - On a clean channel at ss the jitter-free crossing can fall between two
       20 ps codes: every code passes and training ends in NO_EYE; at ff S0
       and S1 fail at separate codes and the gap between them is taken for
       the eye.
     - Find crossings with 1010 (each sampler's constant output flips there);
       use PRBS errors only to qualify the run between crossings; reject runs
       under half a UI.
     - Not built yet (training logic, logic bench): ``review_crossings_by_1010``.
   * - S4
     - major
     - When code 0 lies inside a failing run, the visible part of that run is
       centred 40 ps late, about 380 mV off the crossing, outside the ladder.
     - If the failing run before the eye includes code 0, park in the
       complete failing run after it.
     - Not built yet (training logic, logic bench): ``review_code0_in_failing_run``.
   * - S5
     - major
     - Changing the delay code with the strobe running can leave a 50 ps
       pulse on the delay line's output; the deserialiser's divider may count
       it, giving the ck250 logic a short cycle and corrupting its state.
     - Hold the ck250 logic in reset (or stop its clock) while the code
       changes; a transistor run changes codes with the strobe running.
     - Shown by run: ``make codestep`` (``wendqs/codestep.py``, the whole
       lane at tt on the schematic, codes 70, 255, 70, 0, 255, 17, 200, 70
       in 4.5 ns slots with the strobe running) saw a 39 ps high pulse on
       cks and two ck250 periods under 3.9 ns, the shortest 2.83 ns (the
       longest 5.37 ns); the case holds.  Not built yet: the sequencer that
       holds the ck250 logic in reset from before each code change until
       it has settled, and the logic bench case that checks it
       (``review_code_change_clock``).
