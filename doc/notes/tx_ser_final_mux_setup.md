# tx_ser: final 2:1's direct input settled 76 ps before c1 fell at ss

**Failure.** After the c2 fix (tx_clkgen_c2_path_slow.md), tx_ser_tb at ss
with two tx_drv loads still had the 4:2 output v0246 settling 340 to 424 ps
after c1 rose: 76 ps before c1 falls and the final 2:1 selects it. Bits were
right, but with no room for wire or a slower clock edge.

**Cause.** The 4:2 mux was minimum size (clocked inverters 0.84/1.68, output
0.84/1.68) driving the final 2:1's input (about 8 fF), and c2b lagged c2 by 40
ps at ss, so the clocked inverter (enabled by the later of c2 and c2b) started
late.

**Fix.** 4:2 mux clocked inverters 1.5/3, output inverter 2/4; /2 slave clocked
inverter 2.5/5 and c2/c2b drivers 3/6. Setup of v0246 to c1 falling: 122 ps
at ss, 169 ps at tt, 241 ps at ff; its hold after c1 rising 290 to 305 ps at
ss (the A latch closes on c1 rising: hold 291 ps at ss).
