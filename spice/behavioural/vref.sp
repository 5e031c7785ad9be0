* vref, behavioural stand-in (never signed off): 32 taps over 400 mV about VDD/2
* (ratio to VDD), tap k at VDD * (0.5 + (k - 15.5) * (0.4/1.8) / 31), behind 15 kohm and 1 pF.
.subckt vref s0c0 s0c1 s0c2 s0c3 s0c4 s1c0 s1c1 s1c2 s1c3 s1c4 vref0 vref1 VDD VSS
B0 t0 VSS V = v(VDD) * (0.5 + ((v(s0c0) > 0.5*v(VDD) ? 1 : 0) + 2*(v(s0c1) > 0.5*v(VDD) ? 1 : 0) + 4*(v(s0c2) > 0.5*v(VDD) ? 1 : 0) + 8*(v(s0c3) > 0.5*v(VDD) ? 1 : 0) + 16*(v(s0c4) > 0.5*v(VDD) ? 1 : 0) - 15.5) * (0.4/1.8) / 31)
B1 t1 VSS V = v(VDD) * (0.5 + ((v(s1c0) > 0.5*v(VDD) ? 1 : 0) + 2*(v(s1c1) > 0.5*v(VDD) ? 1 : 0) + 4*(v(s1c2) > 0.5*v(VDD) ? 1 : 0) + 8*(v(s1c3) > 0.5*v(VDD) ? 1 : 0) + 16*(v(s1c4) > 0.5*v(VDD) ? 1 : 0) - 15.5) * (0.4/1.8) / 31)
R0 t0 vref0 15k
C0 vref0 VSS 1p
R1 t1 vref1 15k
C1 vref1 VSS 1p
.ends vref
