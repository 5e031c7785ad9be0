# tx_clkgen: c2 came 340 ps after c1, too late for the final 2:1

**Failure.** First cut (tx_ser_tb, tt): c2 rose 337 ps and fell 386 ps after c1
rose; c2b fell 56 ps before c2 rose. The final 2:1 takes its direct input
(v0246, from the 4:2 on c2) while c1 is low, so that input must settle within
500 ps of c1 rising: at tt it settled about 450 ps after, and ss (about 1.7x)
would not have made it.

**Cause.** The /2 output went clock -> slave clocked inverter -> reset NOR
(series PMOS, loaded by the next divider's clock) -> inverter -> buffer: four
stages. c2b was taken one NOR later than c2.

**Fix.** c2 is one inverter on the slave's storage node sl (two stages after
c1 rises); c2b goes through one fast inverter more, and a 1/4-size
cross-coupled pair pulls c2/c2b together; the next divider is clocked from
c2/c2b themselves. Same for c4/c4b and cw. c1 rise to c2 rise: 149 ps (tt),
179 ps (ss); c2b fall lags c2 rise by 23 ps (tt), 33 ps (ss).
