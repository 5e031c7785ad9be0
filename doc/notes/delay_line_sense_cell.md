# delay_line: a non-inverting cell (starved stage + sense inverter) was tried and dropped

Attempt: drive each starved stage from a small CMOS inverter on the previous loaded node, so
the switches see a sharp gate, the loaded node carries no switch gates (fixed load 24 fF
instead of about 50 fF) and each cell's delay depends on its own load only.

Failure: the cell does not invert, so every cell's rise/fall difference adds instead of
cancelling with its neighbour: 15 ps a cell unloaded, 30-50 ps a cell at 10 units, and of
either sign depending on the corner (ff -400 ps, ss -24 ps over 12 cells). The strobe pulse
died mid-line at 1 GHz.

Kept: the inverting chain, where neighbouring nodes cancel by construction.
