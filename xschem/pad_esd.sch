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
T {pad_esd: 200 fF +-10 % at the pad at every corner; kit ESD diodes to both rails; core joined by a short met4 strap} -620 -700 0 0 0.2 0.2 {}
T {The kit ESD diode models carry their own 1.1 ohm contact resistance and count 1.54 x the drawn area as junction.} -620 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1 model=diode_pw2nd_05v5_esd area=24 perim=35 spiceprefix=X}
C {devices/lab_pin.sym} 0 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l6 sig_type=std_logic lab=pad}
T {24 um2, 35 um perimeter (1.5 x 16 um stripe): about 35 fF at mid-rail, falling as the pad rises} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 300 0 0 {name=D2 model=diode_pd2nw_05v5_esd area=48 perim=67 spiceprefix=X}
C {devices/lab_pin.sym} 0 330 0 0 {name=l7 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 0 270 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {48 um2, 67 um perimeter (1.5 x 32 um stripe): twice D1's area, so its rise with pad voltage offsets D1's fall} 60 280 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=Cw1 m=1 value=115f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 570 0 0 {name=l9 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 0 630 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {wire estimate: pad metal over a grounded shield, bump landing and the local route to driver and diodes; it does not move with corner, so the diodes are kept under half of the 200 fF} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m4.sym} 0 900 0 0 {name=R1 W=2 L=60 model=res_generic_m4 mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l11 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 0 930 0 0 {name=l12 sig_type=std_logic lab=core}
T {met4 strap 2 x 60 um (30 squares, about 1.4 ohm) from the pad to the core pin} 60 880 0 0 0.2 0.2 {}
