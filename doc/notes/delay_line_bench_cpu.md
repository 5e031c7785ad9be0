# delay_line: benches/dl.sp runs longer than its 4 CPU-minute budget

Target: all 256 codes in at most 4 CPU minutes a corner. Not met: 5.8 (tt), 6.4 (ss) and
7.7 (ff) CPU minutes.

Attempt 1: the lane's clock loads as instances (two samplers and a deser) on each run: the
StrongARMs' regeneration and the deser's 354 devices made the run five times longer. Now the
bench carries 60 fF a side, the charge of those inputs plus 8 fF of wire at tt (within 1 ps of
the instances); benches/blocks/delay_line_tb.sp keeps the instances at four codes.
Attempt 2: one short transient a code from a DC start (the previous bench's method, about 0.3 s
a code). With the line's memory and the bias settling after a start, the first edges read up to
100 ps off the running line and the 127->128 step even changed sign, so the figures were wrong.
Attempt 3 (committed): one transient, the strobe running throughout and the code stepped on the
fly, each code measured on the first edge 1 ns after its change (about 4 ns of simulated time a
code, 1.1 us in all). Cost: 307 devices at about 0.4 CPU s a simulated ns.

What would bring it under 4 minutes: fewer devices (the 32 transmission-gate groups and their
code inverters are 120 of the 307) or a shorter line (insertion is 2.1 ns of the 4 ns a code).
Both trade against the memory at the slow corner (delay_line_memory.md); left as it is.
