# delay_line: starved stages did not get their mirrored current

Failure 1: starve devices at L = 0.15 biased near threshold (Vov about 0.1 V, a weak-inversion
PTAT core) delivered 40 % of the mirrored current during a transition (DIBL: the diode sat at
Vds = 0.9 V, the starve device at 0.3-0.4 V); LSB and insertion doubled, code 255 lost pulses.
Failure 2: a start-up device that never turned off (0.42/4 pull-up against a 1 um pull-down)
kept injecting current into vbp; the core current was not set by R.
Failure 3: with 1.5/3.5 um switches the stage current was set by the switches' gate drive
from the previous stage's slow ramp, not by the starve devices: the PMOS current fell 22 % at
ss, the NMOS 38 %, and the ss/ff delay ratio rose to 2.2-2.7.

Fix: a constant-gm core (4/0.5, 1:4, 4.5 um res_high_po, about 54 uA, flat within 5 % over
the corners), mirrors at L = 0.3 with Vov about 0.25 V (PMOS 60 um, NMOS 17 um, 12x and 10x),
switches 12/5 um so the starved current stays within 2 % over the corners, and a 0.42/20
start-up pull-up against a 2 um pull-down.
