* wrdata_rc: the source of wrdata_rc.txt, a real ngspice wrdata file for the reader's tests
* (run alone with `ngspice -b wrdata_rc.sp`: it names no kit model)
vin a 0 pwl(0 0 100p 0 150p 1.8 600p 1.8 650p 0)
r1 a b 100
c1 b 0 0.5p
vdd vd 0 1.8
rl vd 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 1n
wrdata wrdata_rc.txt v(a) v(b) i(vdd)
.endc
.end
