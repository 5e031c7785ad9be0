# delay_line layout: x coupled to every unit's plate

Failure: the first clean layout put 0.95 fF between each stage's x and the switched plate b of
each of its units (Magic, flat extraction of the whole block). An unselected unit then loads x
with that coupling in series with its MIM, and a selected unit shorts it, so every unit's step
was about a quarter smaller than the MIM alone would give.

Cause: the x and b straps of a unit ran side by side on m1, 0.21 um apart, over the whole
3.6 um channel, and the x line on m2 passed under each unit's m3 plate.

Fix: the unit's diffusion contacts go up to li only, and m1 starts in the channel; b jogs from
its column to the middle of the strip (1.7 um from x), passes under the x line on li, and the
MIM sits above the x line, its plate clear of it. The b contact is set 0.5 um back from the
gate. The coupling is now 0.44 fF a unit, of which about half is to the next unit's x strap.
Total wiring on x is 11.0 fF a stage (was 15.0).

With 16 units a stage, the plates of a group strapped on m3 below the MIMs, the x node carries
18.3 fF of wiring a stage, 3.8 fF of it to the code7 group's plate (`signoff extract`, flat
Magic extraction of the 16-stage layout).
