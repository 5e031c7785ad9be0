# tx_clkgen and tx_ser: 474 MOS made the lane too slow; dynamic logic, 189 MOS

**Seen.** The lane's cost is close to the number of MOS instances times the time
points, switching or not. The first cut had tx_clkgen 128 MOS and tx_ser 346 MOS:
static master-slave flip-flops everywhere (10 MOS a latch), an 8-flop capture
register in front of a tree that retimed again, and dividers with static NOR reset.

**Cause.** Static storage was used where the clock never stops while data matters:
every node is rewritten within at most 2 ns (c4's half period).

**Fix.** Same ports, same function and conventions; 57 + 132 MOS.
- tx_clkgen (57): c1/c1b are ck_p/ck_n through two inverters each with a
  cross-coupled pair at the outputs (12 + 4). /2, /4, /8 are TSPC toggle stages
  on rising edges (9 MOS), QB fed back to D; rst pulls the precharge node Y low
  and cuts its precharge PMOS (2 MOS), so QB = 1 statically and c2 = c4 = cw = 0,
  c2b = c4b = 1, clock running or not. c2 = !QB two stages after c1 rises; c2b
  through a light pre-driver (`tx_clkgen_c2b_lag.md`); c4b = !c4; cw = !QB8.
- tx_ser (132): the capture register is merged into the 8:4. Bits 0..3: a pass gate
  open while c4 is low, closing on c4 rising, read by a clocked inverter in the
  c4-high half. Bits 4..7: a C2MOS master open while c4 is low (the capture) and
  a C2MOS slave open while c4 is high, read in the c4-low half (18 MOS a pair).
  The 8:4 outputs come out inverted; the 4:2 (pass-gate retime open while c2 is
  low + two clocked inverters, 10 MOS) restores them. The final 2:1 keeps the
  first cut's static-inverter + pass-gate form (no floating stack node, so q and
  the replicas match, `tx_ser_qs_skew_charge_sharing.md`) with a pass-gate retime:
  12 MOS a copy, three copies. Ties: a diode-connected device holds each tie
  device's gate at its rail (4 MOS).
- Latency, c4 capture edge to the start of d0 at q: 1.29 to 1.37 ns (was 3.2 to
  3.3 ns), since d0..d3 now leave in the c4-high half right after capture.

**Dynamic nodes.** Longest floating: 2 ns (capture nodes g0..g3 and a4..a7 while c4
is high, slaves h4..h7 while c4 is low, the /8 stage), 1 ns (4:2 retime w26 w37,
/4), 500 ps (final retime, /2). The worst off current into a held node is an
L 0.15 pfet_01v8 with full VDS at ss, 125 C: 4.7 nA (dc, kit models), so a 3 fF
node moves 1.6 mV a ns, 3 mV in 2 ns. Charge injection and coupling are larger:
in tx_ser_tb at tt, ss, ff, every node (g0 a4 h4 w26 q_la, the three QB) stays
within 33 mV of its rail (most kicked beyond it) 150 ps before it is written again,
also in a run with the data changing 0.45 ns after the capture edge at ss (the
capture nodes float against the new data for 1.5 ns): 144 bits, no error.

**Cost.** tx_ser_tb at tt (same deck and cells, one run after the other):
ngspice 221.5 CPU s with the first cut, 79.6 s lean (the six tx_drv, 96 MOS,
unchanged in both); other tt runs of the lean pair took 64 to 78 s on the shared
machine. Supply current at tt: tx_clkgen 0.54 mA (was 0.66),
tx_ser 0.30 mA (was 0.34).

**Given up.** Setup of the 4:2 output to the final 2:1 at ss is 134 ps (was 122);
its hold after c1 rises is 209 ps at ss and 121 ps at ff (was 291 and 175), because
c2 now comes sooner. qs_t duty 50.1 to 50.5 % (was 50.1). The serialiser holds no
state without the clock: after a clock stop, send rst and one byte of idle first.
