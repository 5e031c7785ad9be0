# delay_line: floating MIM plates lost the first strobe pulses

Failure: with each MIM unit from the stage node to an NMOS switch to VSS, an unselected
unit's bottom plate floats on the switch's drain junction. At the operating point it sits at
0 V, so on every node that starts high the first fall drives the plate about 1.7 V below VSS;
the junction clamps it and the whole unselected MIM loads that fall. At code 0 and ss the first
pulse shrank by about 40 ps a stage and died near stage 14; the edge count on out then slipped
by one period (second-cycle delay read 1 ns long).

Tried: a small PMOS per unit group tying the plate to the node when the group is off. It kills
the pumping, but scaled per unit it added about 30 % to each node's fixed load (range -30 %),
and unscaled (one 0.42/1 device a group) it loaded the small groups unevenly (127->128 step 6 LSB).

Fix: switch on the node side (node -> NMOS -> MIM -> VSS). An unselected unit is isolated by
a reverse-biased junction and nothing floats against the node. A selected unit only charges to
VDD - Vtn, so it adds more to a node's rise than to its fall; the loads are split evenly between
odd and even nodes, so both strobe edges see the same sum. Side effect, welcome: the unit's
delay no longer scales with the MIM corner alone, and the ss/ff ratio of a unit fell from
about 1.8 to about 1.2 at the same bias.

Second round: the node-side switch is now a transmission gate (N 0.42 / P 1.0 um a unit), so a
selected unit swings rail to rail and adds the same to both edges; an unselected unit is still
isolated by reverse junctions (delay_line_memory.md).
