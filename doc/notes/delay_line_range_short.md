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
