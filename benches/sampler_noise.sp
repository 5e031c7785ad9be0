* wendqs sampler_noise: both samplers deciding on a stepped input with their input noise
*
* Each sampler compares its own input (in0, in1) with an ideal mid-supply
* reference.  The script wendqs/sampler_noise.py writes the two inputs as
* PWL sources into sampler_noise_input.sp: a level held for each cycle, and
* where it measures, seeded Gaussian noise at 2 ps points in a window about
* that sampler's clock edge.  Its PWL corners are breakpoints, so every noise
* point is simulated.  S0 decides on cks, S1 on cksb, with the sampler
* bench's loads.
.options klu reltol=2e-3 trtol=10
.param tck0 = 1.0n
.param tck1 = 1.5n

.subckt sampler_load a VDD VSS
XMp y a VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMn y a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
Cy y VSS 2f
.ends

Vdd VDD 0 {vdd}
Vcm cm 0 {vdd/2}
.include sampler_noise_input.sp

Vck0 cks_s 0 PULSE(0 {vdd} {tck0} 60p 60p 440p 1n)
Vck1 cksb_s 0 PULSE(0 {vdd} {tck1} 60p 60p 440p 1n)
Rck0 cks_s cks 50
Rck1 cksb_s cksb 50
Cw_cks cks 0 8f
Cw_cksb cksb 0 8f

Xs0 in0 cm cks q_s0 qb_s0 VDD 0 sampler
Xs1 in1 cm cksb q_s1 qb_s1 VDD 0 sampler
XL0 q_s0 VDD 0 sampler_load
XL1 qb_s0 VDD 0 sampler_load
XL2 q_s1 VDD 0 sampler_load
XL3 qb_s1 VDD 0 sampler_load
Cw_qs0 q_s0 0 4f
Cw_qs1 q_s1 0 4f

.control
tran 2p $TSTOP 0 20p
set wr_singlescale
set wr_vecnames
wrdata sampler_noise.dat v(cks) v(cksb) v(q_s0) v(q_s1)
.endc
.end
