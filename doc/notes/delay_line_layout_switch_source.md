# delay_line layout: one switch finger lost its source

Failure: the first flat extraction of dl_stage showed the right-hand finger of XMPS (and of
XMNS) with a source net of its own instead of p (n). LVS would have reported a W=4 device on a
floating net and the other finger alone on p.

Cause: the switches are drawn as two fingers p | x | p. The p bar runs on m1 under the starve
device and reaches only the left column, the right column reaches it through an m2 jumper over
the x strap. The strap from the left column down to the bar had been left out, so the jumper
joined the right column to nothing but the bar's via.

Fix: both outer columns of each switch are strapped to their bar (layout/delay_line.tcl, the
"p and n bars" step). Extract dl_stage alone after a change to the switches: every finger must
show p or n as its source.
