* tx_drv, behavioural stand-in (never signed off): 70 ohm push-pull with
* 30 ps edges on its open-circuit voltage; en low opens the output.
.subckt tx_drv d en pad VDD VSS
Bd di VSS V = v(d) > 0.5*v(VDD,VSS) ? v(VDD,VSS) : 0
Rd di dr 1k
Cd dr VSS 30f
Bo ds VSS V = v(dr)
Rout ds dsw 70
Sen dsw pad en VSS bh_sw
.model bh_sw sw(vt=0.9 vh=0.01 ron=0.01 roff=1e9)
.ends tx_drv
