v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=core}
C {devices/iopin.sym} -400 -600 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p4 lab=VSS}
T {pad_esd: 200 fF +-10 % at the pad at every corner; gate-grounded NMOS and gate-tied PMOS clamps, whose drain junctions are the diodes to both rails; core joined by a short met4 strap} -620 -700 0 0 0.2 0.2 {}
T {The clamps' drains are drawn ESD-style, 2.4 um from contact to gate, so ad/pd are given from that geometry rather than the kit symbol's minimum-drain default.} -620 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=20 L=0.5 nf=4 mult=1 ad=24 pd=29.6 as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {gate-grounded NMOS, 4 x 5 um at L 0.5 um: 24 um2 of N+ drain (two drains 5 x 2.4 um) to the P-well is the pad's diode to VSS, about 30 fF at mid-rail; L 0.5 keeps it off and its snapback robust} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M2 W=40 L=0.5 nf=8 mult=1 ad=48 pd=59.2 as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l7 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 20 300 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {gate-tied PMOS, 8 x 5 um at L 0.5 um: 48 um2 of P+ drain in the N-well is the pad's diode to VDD; twice M1's area, so its capacitance rising with pad voltage offsets M1's falling} 60 280 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=Cw1 m=1 value=132f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 570 0 0 {name=l9 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 0 630 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {wire estimate: pad metal over a grounded shield, bump landing and the local route to driver and clamps; it does not move with corner, so the clamps are kept under half of the 200 fF} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m4.sym} 0 900 0 0 {name=R1 W=2 L=60 model=res_generic_m4 mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l11 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 0 930 0 0 {name=l12 sig_type=std_logic lab=core}
T {met4 strap 2 x 60 um (30 squares, about 1.4 ohm) from the pad to the core pin} 60 880 0 0 0.2 0.2 {}
