v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=ref}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
T {sampler: StrongARM + NOR SR latch. ck rises: q = (in > ref); held until the next rising edge.} -400 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M0 W=32 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 20 430 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l3 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {M0: tail; wide so the pair integrates for only about 20 ps after ck crosses (aperture); most of the ck load} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 250 0 0 {name=M1 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 220 0 0 {name=l5 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -180 280 0 0 {name=l6 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} -220 250 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -180 250 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {M1: lvt input pair (the ss aperture and 1 mV resolution need its current at vdd/2); kit lvt matching 5.456 mV um a device: sigma(dVt) = 5.456 * sqrt(2) / sqrt(20*0.15) = 4.5 mV} -160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 250 0 0 {name=M2 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 0 {name=l9 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 220 280 0 0 {name=l10 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 180 250 0 0 {name=l11 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 220 250 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {M2: matched to M1 (ref side)} 240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M3 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 0 {name=l13 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -180 130 0 0 {name=l14 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -220 100 0 0 {name=l15 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -180 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {M3: nMOS latch; pulls xa low when in > ref; small next to M1 so its mismatch is divided by the pair gain and xa stays light} -160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l17 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 220 130 0 0 {name=l18 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 180 100 0 0 {name=l19 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 220 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {M4: matched to M3} 240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -50 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l22 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -220 -50 0 0 {name=l23 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {M5: pMOS latch; restores the winner to VDD; narrow, it is load during integration} -160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l26 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l27 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {M6: matched to M5} 240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -50 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -80 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 -20 0 0 {name=l30 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -520 -50 0 0 {name=l31 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -480 -50 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {M7: reset xa to VDD well within the 500 ps low phase; narrow, it loads xa} -460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -50 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l34 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l35 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {M8: reset xb (matched to M7)} 540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 150 0 0 {name=M9 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 120 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 180 0 0 {name=l38 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -520 150 0 0 {name=l39 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -480 150 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {M9: reset dp to VDD so no charge of the last decision is left (no memory; 0.42 um left a memory)} -460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 150 0 0 {name=M10 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 180 0 0 {name=l42 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 480 150 0 0 {name=l43 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 520 150 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {M10: reset dn (matched to M9)} 540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -50 0 0 {name=M11 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l46 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l47 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {M11: buffer xa -> sa (set): isolates xa from the latch state} 940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l49 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 920 130 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 100 0 0 {name=l51 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 920 100 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {M12: buffer nMOS; xa and xb see the same load whatever the latch holds} 940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -50 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l54 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l55 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {M13: as M11 for xb} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l57 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l59 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {M14: buffer xb -> rb (reset)} 1240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l62 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l63 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {M15: NOR q: two pMOS in series, twice the nMOS width} 1640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -50 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l65 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l66 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l67 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {M16: NOR q, second series pMOS} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l69 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l71 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {M17: NOR q; pulls q low on reset (in < ref)} 1640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l73 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l75 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {M18: NOR q, hold feedback} 1840 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l78 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l79 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {M19: NOR qb (mirror of M15)} 2240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -50 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -80 0 0 {name=l81 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2220 -20 0 0 {name=l82 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2180 -50 0 0 {name=l83 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2220 -50 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {M20: NOR qb, second series pMOS} 2240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l85 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l87 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {M21: NOR qb; pulls qb low on set (in > ref)} 2240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l89 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l91 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {M22: NOR qb, hold feedback} 2440 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 400 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 700 370 0 0 {name=l93 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 700 430 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {Cw1: xa wire: latch cross-over and buffer gate, about 15 um of metal 1} 720 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 400 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 800 370 0 0 {name=l95 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 800 430 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {Cw2: xb wire, as Cw1} 820 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 550 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 300 520 0 0 {name=l97 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 300 580 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {Cw3: ck spine to M0 and the four reset gates, about 25 um} 320 530 0 0 0.2 0.2 {}
