* delay_line, behavioural stand-in (never signed off): 300 ps insertion plus
* code x 5 ps, built from binary-weighted digital delays (each under half a
* strobe period so that no pulse is swallowed).
.subckt delay_line in code0 code1 code2 code3 code4 code5 code6 code7 out outb VDD VSS
Ain [in code0 code1 code2 code3 code4 code5 code6 code7] [x0 k0 k1 k2 k3 k4 k5 k6 k7] bh_adc
.model bh_dly300 d_buffer(rise_delay=300e-12 fall_delay=300e-12)
Ab x0 y0 bh_dly300
Xs0 y0 k0 y1 bh_dlstage d=5e-12
Xs1 y1 k1 y2 bh_dlstage d=10e-12
Xs2 y2 k2 y3 bh_dlstage d=20e-12
Xs3 y3 k3 y4 bh_dlstage d=40e-12
Xs4 y4 k4 y5 bh_dlstage d=80e-12
Xs5 y5 k5 y6 bh_dlstage d=160e-12
Xs6 y6 k6 y7 bh_dlstage d=320e-12
Xs7a y7 k7 y7a bh_dlstage d=320e-12
Xs7b y7a k7 y8 bh_dlstage d=320e-12
Ainv y8 y8b bh_inv
Aout [y8 y8b] [out outb] bh_dac
.ends delay_line

* One binary stage: o = k ? (i delayed by d) : i
.subckt bh_dlstage i k o d=5e-12
.model bh_dly d_buffer(rise_delay={d} fall_delay={d})
Ad i dl bh_dly
Akn k kn bh_inv
Aa1 [i kn] a1 bh_and
Aa2 [dl k] a2 bh_and
Ao [a1 a2] o bh_or
.ends bh_dlstage
