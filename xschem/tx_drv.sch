v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 -600 0 0 {name=p3 lab=pad}
C {devices/iopin.sym} -400 -560 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=VSS}
T {tx_drv: one 70 ohm push-pull segment; en low = both output devices off (high-Z); pad follows d} -620 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {3 um: keeps the d-pin load near 6 fF (the serialiser drives two segments); fan-out 3 to M3/M4} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l10 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 130 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l12 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 100 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {1.5 um: half of M1, trip point near VDD/2} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l15 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l16 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 300 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {10 um: drives the NAND/NOR inputs (53 um of gate, about 85 fF), fan-out 4} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M4 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l18 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 20 430 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l20 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 400 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {5 um: half of M3} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 630 0 0 {name=l23 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l24 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 600 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {1 um: static enable, minimum} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l26 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 730 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 700 0 0 {name=l28 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 700 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {0.5 um: static enable, minimum} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M7 W=24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 30 0 0 {name=l31 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 580 0 0 0 {name=l32 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l33 sig_type=std_logic lab=VDD}
T {24 um: pg rise turns M15 off (about 160 fF) before ng turns M16 on: break before make} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 130 0 0 {name=l35 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 580 100 0 0 {name=l36 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 100 0 0 {name=l37 sig_type=std_logic lab=VDD}
T {1 um: holds pg high when disabled (static)} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M9 W=8.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l38 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 330 0 0 {name=l39 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l40 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {8.6 um: series pair; pg fall sets the pad rise, sized against M11/M12 for a duty error near 0 at tt} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M10 W=8.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l42 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 620 430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 400 0 0 {name=l44 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 400 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {8.6 um: enable leg of the series pair, same size as M9} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M11 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 630 0 0 {name=l47 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l48 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 600 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {14 um: enable leg of the series pair, same size as M12} 660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M12 W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l50 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 620 730 0 0 {name=l51 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 580 700 0 0 {name=l52 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 620 700 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {14 um: series pair; ng rise (M16 gate about 50 fF) sets the pad fall, sized against M9/M10} 660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M13 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l54 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 620 930 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 900 0 0 {name=l56 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 620 900 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {6 um: ng fall turns M16 off before pg turns M15 on: break before make} 660 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l58 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l60 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {0.5 um: holds ng low when disabled (static)} 660 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M15 W=96 L=0.15 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l63 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l64 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l65 sig_type=std_logic lab=VDD}
T {96 um in 32 fingers of 3 um: pull-up 70 ohm at VDD/2 (tt), 77 (ss), 64 (ff)} 1360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M16 W=30 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l66 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l68 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {30 um in 10 fingers of 3 um: pull-down 71 ohm at VDD/2 (tt), 95 (ss), 57 (ff)} 1360 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 0 0 0 {name=Cw1 m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l70 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {wire estimate: pg strap from the NAND across M15's 32 fingers (about 60 um of met1)} 1760 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 300 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l72 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {wire estimate: ng strap from the NOR across M16's 10 fingers (about 25 um of met1)} 1760 290 0 0 0.2 0.2 {}
