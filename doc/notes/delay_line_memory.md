# delay_line: the delay remembered the previous strobe edge

Failure: at 1 GHz the nodes had not settled when the next edge came, so the delay depended on
the previous period. Measured as the delay at a 2 ns strobe period minus the delay at 1 ns
(chain of 26 loaded nodes, 11 units each): 8 ps a node at tt, 10 ps at ss. At ss code 255 the
out high time drifted by 50-180 ps and the 127->128 step went negative in steady state; the
first strobe pulse after a DC start shrank along the line and died.

Causes found, one at a time, on node waveforms:
1. Node-side NMOS units charge to VDD - Vt and then creep in weak inversion, so each unit's
   charge depends on how long its node was high.
2. Starve PMOS at a high overdrive (0.5 V at ss): near the rail it is a triode resistor, the
   last 0.2 V of each rise took 250 ps.
3. Transmission-gate units with a 0.42 um P half: above VDD - Vtn only the P half conducts and
   the unit lagged its node by 0.1-0.3 V at the top.
4. Nodes too heavy for the half period: 11 units plus about 50 fF of switch gates and drains.

Fix: transmission-gate units with a 1.0 um P half (no creep, the unit reaches the rail);
starve devices at low overdrive (PMOS 180/0.3 and NMOS 60/0.3, two fingers, diodes 15 and 5 um)
so they stay current sources near the rail; 32 loaded nodes of at most 9 units; stiff bias
(delay_line_bias_drift.md). The 10-90 % ramp of the slowest node at code 255 is printed by
benches/blocks/delay_line_tb.sp. The memory is not zero: benches/dl.sp measures every code in
the running state rather than on the first edge after a DC start, which reads up to 100 ps off.
