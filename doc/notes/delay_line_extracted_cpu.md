# delay_line: the extracted netlist ran five times slower than the schematic

Failure: `dl_ends` on Magic's extraction did not finish within signoff's
5 minutes at tt, where the schematic takes under one. The flat netlist holds
every finger as its own device: 2,160 MOS against the schematic's 830 (the
starve devices alone are 40 fingers a stage), and 7,446 capacitors.

Fix: `make extract` takes Magic's netlist (`signoff extract`) and merges each
device's parallel fingers, those with the same gate, bulk, model, width and
length between the same two nets, into one instance with m equal to the count
(`wendqs/extract.py`, junction areas averaged so their sums hold), and the
parallel MIM units of a group likewise. Nothing
else changes, and every capacitor stays. Signoff checks the merged netlist
against the schematic (pex) and the benches simulate it. On the 32-stage
line a 22 ns transient at tt took 51 s against 36 s on the schematic; the
16-stage line merges 1,654 devices into 425.

Tried: moving coupling capacitors under 0.05 fF to ground (4,609 of them,
48 fF in all) saved only 17 % more, so it was left out.

## In the lane's benches

The estimate that kept the extraction out of the lane (about five times the
schematic's CPU) was read from the unmerged netlist. Measured on the merged
one: a delay-map slice of codes 192 to 255 at ss took 246 CPU s, against 160
on the schematic with 1.5 fF of estimated wire a unit, and a 22 ns transient
at code 255 at tt 12.8 s of analysis against 10.1. The extracted delays are
about 40 % longer (4.44 against 3.15 ns at code 192 at ss): the estimate of
the plate wiring was far too small, and the unit's switch and the stage
nodes carry wire that it left out. With the extraction in every bench, CI
goes over its CPU budget (`ci_cpu_extracted.md`).
