# deser (lean): the counter moved while nk was still half high

**Seen.** With the TSPC counter on pk (ckb through one inverter, like nk from ck),
j2b started to dip 80 ps after ck rose (the TSPC stage-3 glitch, down to 1.05 V)
while nk was still at 0.5 V.  No word was lost, but the enable stacks (nk and two state bits)
could pass a runt: a latch opening during ck high, and slot A opening before the
word latch has closed.

**Cause.** nk and the counter clock were both one inverter from the pins; the
counter's clock-to-q (two TSPC stages) was the whole margin.

**Fix.** Counter clock pkd through two more inverters.  nk is below 0.3 V 45 ps
(ff) to 75 ps (ss) before the counter starts to move, and glitches on the state
bits meet a stack that nk has already shut.
