* sampler_aperture: aperture of the sampler at the corner, with the lane's loads on its outputs
*
* One sampler whose in and ref both sit behind 50 ohm alone (the kickback is then common mode), in
* stepped by +-0.25 mV with 5 ps ramps against a 1 GHz clock (60 ps ramps through 50 ohm, 8 fF of
* wire); the step moves 2 ps a cycle, from about -20 ps (cycle 1) to +100 ps (cycle 61).  q drives
* a deser input (an inverter, 0.84/0.42 um at L 0.3) and 4 fF, qb nothing (as in spice/rx.sp).
* The figure comes from the split of xa and xb at a fixed time after each clock edge (the method
* of benches/blocks/sampler_tb.sp, group A).
.options klu
.param vh = {vdd/2}

.subckt deser_in a VDD VSS
XMp y a VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 nf=1
XMn y a VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1
Cy y VSS 2f
.ends

Vdd VDD 0 {vdd}

Vck ck_s 0 PULSE(0 {vdd} 1n 60p 60p 440p 1n)
Rcka ck_s cka 50
Cw_cka cka 0 8f
Vab ina0 0 {vh}
Vas ina_s ina0 PULSE(-0.25m 0.25m 1.0075n 5p 5p 550p 1.002n)
Rina ina_s ina 50
Rrfa ina0 refa 50
Xsa ina refa cka qa qba VDD 0 sampler
XLA qa VDD 0 deser_in
Cw_qa qa 0 4f

.control
tran 0.5p 62.5n 0 5p
set wr_singlescale
set wr_vecnames
wrdata sampler_aperture.dat v(cka) v(ina_s) v(ina0) v(xsa.xa) v(xsa.xb)
.endc
.end
