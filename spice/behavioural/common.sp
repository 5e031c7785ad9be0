* Behavioural stand-ins: shared XSPICE models.  Stand-ins bring up the lane
* deck before the transistor blocks exist; they are never signed off and never
* used by the signed-off lane (see wendqs/lane.py --stand-in).
.model bh_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model bh_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15 t_rise=30e-12 t_fall=30e-12)
.model bh_dff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bh_tff d_tff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model bh_buf d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model bh_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bh_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model bh_one d_pullup(load=1e-15)
