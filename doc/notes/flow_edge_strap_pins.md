# flow: a power strap on the core's edge left 15 routing violations at the right-edge pins

**Seen.** The `flow` bench on the RTL with the retraining drain (commit
bd8206a, `signoff sim signoff/wendqs.toml flow`) sized the die at 491.56 um
square, against 490 um in the CI run of commit 482b7cc. Detailed routing went
from 5,117 violations after its first iteration to 15 after its ninth, and
stayed at 15 (13 metal spacing, 2 NS metal, all on met3) up to the 36th
iteration, where the run was stopped. Every one lay between a met3 pin of the
right edge (`dl[0]`, `dl[3]`, `d[1]`, `rst_n`, `tx_word[5]` and others) and
`VDD`, at x = 490.4 to 491.0 um.

**Cause.** The core grew with the cell count, and a `VDD` met4 strap of the
kit's power grid (pitch 27.14 um from the core's corner) now fell on the
core's right edge, at x = 489.1 to 490.7 um. Its vias down to the met1 rails
put met3 pads within 0.3 um of the pins, which sit at the die's edge 1 um
from the core and reach 1.1 um inwards. The pins are fixed, so the router
could not move away from them. The straps are placed from the core's
corner, which stays at (1.38, 2.72) um, so with the 490 um die of the
earlier runs the core ended short of this strap. Its last strap would then
be the `VSS` one at 475.5 to 477.1 um, about 11 um inside the core's edge,
which fits the earlier runs' 0 violations (this was inferred, not rerun).

**Fix.** `flow/config.mk` sets `CORE_MARGIN` to 4 um, so the pins sit at
least 2.5 um clear of any strap on the core's edge whatever the cell count.
The die grows by 6 um a side.
