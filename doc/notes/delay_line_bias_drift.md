# delay_line: the delay drifted for microseconds after the strobe started

Failure: with the wide low-overdrive starve devices (27-35 gates of 180x0.3 um on one line,
about 12 pF) the stage kicks on vbp rectified in its 54 uA diode: vbp settled with a time
constant of about 35 ns and the delay at code 255 still moved by 116 ps between 5 ns and 55 ns
of running (tt). A bench measuring a few nanoseconds after a DC start read 200 ps less range
than the running line.

Fix: the core current is copied 10x into the diodes that set the stage bias (MB5/MB6 give vbn
at 10x, MB7/MB8 give vbq for the starve PMOS at 10x, about 1.1 mA more from VDD). The bias lines
are ten times stiffer: the delay settles within about 15 ns of the strobe starting and stays
within 1 ps after that. benches/dl.sp runs 20 ns at code 0 before the first measurement.
