* sampler, behavioural stand-in (never signed off): on ck rising, q = (in > ref),
* 60 ps clock-to-q, held until the next rising edge.
.subckt sampler in ref ck q qb VDD VSS
Bcmp cmp VSS V = v(in) > v(ref) ? v(VDD) : 0
Ain [cmp ck] [dc dk] bh_adc
.model bh_sdff d_dff(clk_delay=60e-12 set_delay=60e-12 reset_delay=60e-12 rise_delay=1e-12 fall_delay=1e-12)
Aff dc dk NULL NULL dq dqb bh_sdff
Aout [dq dqb] [q qb] bh_dac
.ends sampler
