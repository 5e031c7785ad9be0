# delay_line: range short of 2.0 UI at ff (first cut)

Target: code 255 minus code 0 >= 1000 ps at ff (limit 550 ps), with the largest step <= 20 ps
and the strobe pulses intact at ss. Bound: the bench runs 256 transients in about two CPU
minutes, which caps the block near 140 kit devices, i.e. 18 starved stages and 16 loaded nodes.

Attempt 1 (ground-side switches, 16 units a node): ff range 750-770 ps, but at ss a node took
150-240 ps (16 units plus about 17 units' worth of fixed gate and junction load), its ramp no
longer finished inside the 500 ps half period and the first pulses died at code 255.
Attempt 2 (node-side switches, bias current -25 %, R1 5.2 um): the ss/ff ratio fell to about
1.2, but at tt the nodes ran out of half period from code 244 on and the second-cycle edge
left the measuring window.
Attempt 3 (node-side switches, R1 4.5 um, the committed cut): tt passes every code (range
742 ps = 1.48 UI, largest step 14.0 ps, smallest 0.15 ps), but at ss the second-cycle edge is
lost from code 233 on: the same half-period limit, now at the top codes. Not yet fixed: the
next cut needs more stage current (R1 about 4.0 um) and fewer units a node, and so more nodes.

Cause: the range a node can carry is bounded by the slow corner's half period, and the node
count by the bench's CPU budget. Way forward: 24-32 loaded nodes (8-11 units each) with the
bench budget raised to about 4 CPU minutes, or smaller switch/gate load per stage so a node's
fixed load drops below 8 units.

Resolution (second round): the range follows from the unit and the stage current; what limited
it was the slow corner's half period (see delay_line_memory.md). Recorded attempts, all with
the binary every-code-adds-one-unit map:
- A. 24 nodes of 10-11 node-side NMOS units, even/odd pairs: tt range 1038 ps, but the duty
  error at ss reached 80 ps (delay_line_duty_boundaries.md) and the nodes had memory.
- B. 24 nodes of transmission-gate units, mirrored halves: ff range 862 ps (short), and at ss
  code 255 the out high time ran away by 180 ps (nodes too heavy).
- C. 32 nodes of at most 9 transmission-gate units (1x1 um MIM, 0.42/1.0 um gate), mirrored
  halves, low-overdrive starve devices, stiff bias, super-binary weights: the committed line
  (figures: benches/dl.sp at each corner).
