v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_clkgen (lean): c1/c1b two inverters from ck_p/ck_n; /2 /4 /8 as TSPC toggle stages on rising edges (single clock phase); rst high holds every divider at 0} 0 -300 0 0 0.5 0.5 {}
C {devices/ipin.sym} 60 -180 0 0 {name=p1 lab=ck_p}
C {devices/ipin.sym} 220 -180 0 0 {name=p2 lab=ck_n}
C {devices/ipin.sym} 380 -180 0 0 {name=p3 lab=rst}
C {devices/opin.sym} 540 -180 0 0 {name=p4 lab=c1}
C {devices/opin.sym} 700 -180 0 0 {name=p5 lab=c1b}
C {devices/opin.sym} 860 -180 0 0 {name=p6 lab=c2}
C {devices/opin.sym} 1020 -180 0 0 {name=p7 lab=c2b}
C {devices/opin.sym} 1180 -180 0 0 {name=p8 lab=c4}
C {devices/opin.sym} 1340 -180 0 0 {name=p9 lab=c4b}
C {devices/opin.sym} 1500 -180 0 0 {name=p10 lab=cw}
C {devices/iopin.sym} 1660 -180 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} 1820 -180 0 0 {name=p12 lab=VSS}
T {c1 = ck_p, c1b = ck_n through two inverters each (each edge passes one P and one N, so the duty does not move with the P/N ratio); cross-coupled pair at the outputs pulls c1/c1b into complementary timing} 0 40 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 188 0 0 {name=MPI0 W=4.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 218 0 0 {name=l1 sig_type=std_logic lab=k1n}
C {devices/lab_pin.sym} 80 188 0 0 {name=l2 sig_type=std_logic lab=ck_p}
C {devices/lab_pin.sym} 120 158 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 188 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {I0 inv P 4.2: 9 fF on the 50 ohm source (0.5 ps); x3 taper to the c1 driver; sized against I0b so c1 and c1b cross together} 130 228 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 188 0 0 {name=MNI0 W=1.85 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 158 0 0 {name=l5 sig_type=std_logic lab=k1n}
C {devices/lab_pin.sym} 380 188 0 0 {name=l6 sig_type=std_logic lab=ck_p}
C {devices/lab_pin.sym} 420 218 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 188 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {I0 inv N 1.85: 9 fF on the 50 ohm source (0.5 ps); x3 taper to the c1 driver; sized against I0b so c1 and c1b cross together} 430 228 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 188 0 0 {name=MPI0b W=3.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 218 0 0 {name=l9 sig_type=std_logic lab=k1p}
C {devices/lab_pin.sym} 680 188 0 0 {name=l10 sig_type=std_logic lab=ck_n}
C {devices/lab_pin.sym} 720 158 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 188 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {I0b inv P 3.5: 8 fF on the 50 ohm source; x3.5 taper to the c1b driver} 730 228 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 188 0 0 {name=MNI0b W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 158 0 0 {name=l13 sig_type=std_logic lab=k1p}
C {devices/lab_pin.sym} 980 188 0 0 {name=l14 sig_type=std_logic lab=ck_n}
C {devices/lab_pin.sym} 1020 218 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 188 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {I0b inv N 1.5: 8 fF on the 50 ohm source; x3.5 taper to the c1b driver} 1030 228 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 188 0 0 {name=MPI1 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 218 0 0 {name=l17 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1280 188 0 0 {name=l18 sig_type=std_logic lab=k1n}
C {devices/lab_pin.sym} 1320 158 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 188 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {I1 inv P 12: c1: 80 fF (3 final 2:1, /2 clock, 20 fF wire) in ~35 ps; N 5.5 sets c1 fall against c1b rise (qs_t duty)} 1330 228 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 188 0 0 {name=MNI1 W=5.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 158 0 0 {name=l21 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1580 188 0 0 {name=l22 sig_type=std_logic lab=k1n}
C {devices/lab_pin.sym} 1620 218 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 188 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {I1 inv N 5.5: c1: 80 fF (3 final 2:1, /2 clock, 20 fF wire) in ~35 ps; N 5.5 sets c1 fall against c1b rise (qs_t duty)} 1630 228 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 188 0 0 {name=MPI1b W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 218 0 0 {name=l25 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 1880 188 0 0 {name=l26 sig_type=std_logic lab=k1p}
C {devices/lab_pin.sym} 1920 158 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 188 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {I1b inv P 12: c1b: 65 fF (3 final 2:1, 20 fF wire)} 1930 228 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 188 0 0 {name=MNI1b W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 158 0 0 {name=l29 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 2180 188 0 0 {name=l30 sig_type=std_logic lab=k1p}
C {devices/lab_pin.sym} 2220 218 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 188 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {I1b inv N 5: c1b: 65 fF (3 final 2:1, 20 fF wire)} 2230 228 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 408 0 0 {name=MPX1a W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 438 0 0 {name=l33 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 80 408 0 0 {name=l34 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 120 378 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 408 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {X1a inv P 2.5: cross-couple, 1/5 of the driver: pulls c1b fall onto c1 rise} 130 448 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 408 0 0 {name=MNX1a W=1.25 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 378 0 0 {name=l37 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 380 408 0 0 {name=l38 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 420 438 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 408 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {X1a inv N 1.25: cross-couple, 1/5 of the driver: pulls c1b fall onto c1 rise} 430 448 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 408 0 0 {name=MPX1b W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 438 0 0 {name=l41 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 680 408 0 0 {name=l42 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 720 378 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 408 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {X1b inv P 2.5: cross-couple, 1/5 of the driver: pulls c1 fall onto c1b rise} 730 448 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 408 0 0 {name=MNX1b W=1.25 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 378 0 0 {name=l45 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 980 408 0 0 {name=l46 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 1020 438 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 408 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {X1b inv N 1.25: cross-couple, 1/5 of the driver: pulls c1 fall onto c1b rise} 1030 448 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 408 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1300 378 0 0 {name=l49 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1300 438 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {wire estimate: c1 route to the serialiser's final 2:1 (100 um)} 1330 448 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 408 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 378 0 0 {name=l51 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 1600 438 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {wire estimate: c1b route to the serialiser's final 2:1 (100 um)} 1630 448 0 0 0.15 0.15 {}
T {/2 on c1 rising: TSPC toggle (dynamic nodes float at most 500 ps); c2 = !QB two stages after c1 rises, c2b through a light pre-driver} 0 568.0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 716 0 0 {name=MPD21a W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 746 0 0 {name=l53 sig_type=std_logic lab=D2_s1}
C {devices/lab_pin.sym} 80 716 0 0 {name=l54 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 120 686 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 716 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {D2 stage 1 data P 0.84: X = !D while c1 low; 1 GHz toggle} 130 756 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 716 0 0 {name=MPD21c W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 746 0 0 {name=l57 sig_type=std_logic lab=D2_x}
C {devices/lab_pin.sym} 380 716 0 0 {name=l58 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 420 686 0 0 {name=l59 sig_type=std_logic lab=D2_s1}
C {devices/lab_pin.sym} 420 716 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {D2 stage 1 clock P 0.84: opens stage 1 while c1 low} 430 756 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 716 0 0 {name=MND21a W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 686 0 0 {name=l61 sig_type=std_logic lab=D2_x}
C {devices/lab_pin.sym} 680 716 0 0 {name=l62 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 720 746 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 716 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {D2 stage 1 data N 0.42: X only falls while c1 high, Y is safe} 730 756 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 716 0 0 {name=MPD22r W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 746 0 0 {name=l65 sig_type=std_logic lab=D2_s2}
C {devices/lab_pin.sym} 980 716 0 0 {name=l66 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1020 686 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 716 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {D2 reset P 2: off in reset, so rst's N pulls Y low unopposed} 1030 756 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 716 0 0 {name=MPD22c W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 746 0 0 {name=l69 sig_type=std_logic lab=D2_y}
C {devices/lab_pin.sym} 1280 716 0 0 {name=l70 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1320 686 0 0 {name=l71 sig_type=std_logic lab=D2_s2}
C {devices/lab_pin.sym} 1320 716 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {D2 precharge P 2: Y high within the c1-low half} 1330 756 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 716 0 0 {name=MND22a W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 686 0 0 {name=l73 sig_type=std_logic lab=D2_y}
C {devices/lab_pin.sym} 1580 716 0 0 {name=l74 sig_type=std_logic lab=D2_x}
C {devices/lab_pin.sym} 1620 746 0 0 {name=l75 sig_type=std_logic lab=D2_n2}
C {devices/lab_pin.sym} 1620 716 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {D2 evaluate N 2: X device next to Y (no charge sharing when X = 0)} 1630 756 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 716 0 0 {name=MND22c W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 686 0 0 {name=l77 sig_type=std_logic lab=D2_n2}
C {devices/lab_pin.sym} 1880 716 0 0 {name=l78 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1920 746 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 716 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {D2 evaluate clock N 2: Y falls early in the c1-high half} 1930 756 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 716 0 0 {name=MND22r W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 686 0 0 {name=l81 sig_type=std_logic lab=D2_y}
C {devices/lab_pin.sym} 2180 716 0 0 {name=l82 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2220 746 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 716 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {D2 reset N 0.42: Y = 0 so QB = 1 in reset (divider output 0)} 2230 756 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 936 0 0 {name=MPD23a W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 966 0 0 {name=l85 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 80 936 0 0 {name=l86 sig_type=std_logic lab=D2_y}
C {devices/lab_pin.sym} 120 906 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 936 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {D2 stage 3 P 3: QB rise into the output inverter gate} 130 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 936 0 0 {name=MND23c W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 906 0 0 {name=l89 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 380 936 0 0 {name=l90 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 420 966 0 0 {name=l91 sig_type=std_logic lab=D2_n3}
C {devices/lab_pin.sym} 420 936 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {D2 stage 3 clock N 2: next to QB, so n3 never shares charge with QB} 430 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 936 0 0 {name=MND23a W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 906 0 0 {name=l93 sig_type=std_logic lab=D2_n3}
C {devices/lab_pin.sym} 680 936 0 0 {name=l94 sig_type=std_logic lab=D2_y}
C {devices/lab_pin.sym} 720 966 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 936 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {D2 stage 3 N 2: QB fall one stage after c1 rises} 730 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 936 0 0 {name=MPO2 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 966 0 0 {name=l97 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 980 936 0 0 {name=l98 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 1020 906 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 936 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {O2 inv P 8: c2: 50 fF (4:2 stage, /4 clock, 20 fF wire) in ~40 ps} 1030 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 936 0 0 {name=MNO2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 906 0 0 {name=l101 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1280 936 0 0 {name=l102 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 1320 966 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 936 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {O2 inv N 4: c2: 50 fF (4:2 stage, /4 clock, 20 fF wire) in ~40 ps} 1330 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 936 0 0 {name=MPP2 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 966 0 0 {name=l105 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1580 936 0 0 {name=l106 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 1620 906 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 936 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {P2 inv P 3: pre-driver for c2b, 1/3 of O2: c2b lags c2 by this light stage only} 1630 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 936 0 0 {name=MNP2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 906 0 0 {name=l109 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1880 936 0 0 {name=l110 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 1920 966 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 936 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {P2 inv N 1.5: pre-driver for c2b, 1/3 of O2: c2b lags c2 by this light stage only} 1930 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 936 0 0 {name=MPO2b W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 966 0 0 {name=l113 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 2180 936 0 0 {name=l114 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2220 906 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 936 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {O2b inv P 8: c2b: 40 fF (4:2 stage, 20 fF wire); c2b lags c2 by 50 ps (tt)} 2230 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1156 0 0 {name=MNO2b W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1126 0 0 {name=l117 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 80 1156 0 0 {name=l118 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 120 1186 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1156 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {O2b inv N 4: c2b: 40 fF (4:2 stage, 20 fF wire); c2b lags c2 by 50 ps (tt)} 130 1196 0 0 0.15 0.15 {}
T {/4 on c2 rising (dynamic nodes float at most 1 ns)} 0 1316.0 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1464 0 0 {name=MPD41a W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1494 0 0 {name=l121 sig_type=std_logic lab=D4_s1}
C {devices/lab_pin.sym} 80 1464 0 0 {name=l122 sig_type=std_logic lab=q4b}
C {devices/lab_pin.sym} 120 1434 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1464 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {D4 stage 1 data P 0.84: X = !D while c2 low; 500 MHz toggle} 130 1504 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1464 0 0 {name=MPD41c W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1494 0 0 {name=l125 sig_type=std_logic lab=D4_x}
C {devices/lab_pin.sym} 380 1464 0 0 {name=l126 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 420 1434 0 0 {name=l127 sig_type=std_logic lab=D4_s1}
C {devices/lab_pin.sym} 420 1464 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {D4 stage 1 clock P 0.84: opens stage 1 while c2 low} 430 1504 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1464 0 0 {name=MND41a W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1434 0 0 {name=l129 sig_type=std_logic lab=D4_x}
C {devices/lab_pin.sym} 680 1464 0 0 {name=l130 sig_type=std_logic lab=q4b}
C {devices/lab_pin.sym} 720 1494 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1464 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {D4 stage 1 data N 0.42: X only falls while c2 high, Y is safe} 730 1504 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1464 0 0 {name=MPD42r W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1494 0 0 {name=l133 sig_type=std_logic lab=D4_s2}
C {devices/lab_pin.sym} 980 1464 0 0 {name=l134 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1020 1434 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1464 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {D4 reset P 1: off in reset, so rst's N pulls Y low unopposed} 1030 1504 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1464 0 0 {name=MPD42c W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1494 0 0 {name=l137 sig_type=std_logic lab=D4_y}
C {devices/lab_pin.sym} 1280 1464 0 0 {name=l138 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1320 1434 0 0 {name=l139 sig_type=std_logic lab=D4_s2}
C {devices/lab_pin.sym} 1320 1464 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {D4 precharge P 1: Y high within the c2-low half} 1330 1504 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1464 0 0 {name=MND42a W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1434 0 0 {name=l141 sig_type=std_logic lab=D4_y}
C {devices/lab_pin.sym} 1580 1464 0 0 {name=l142 sig_type=std_logic lab=D4_x}
C {devices/lab_pin.sym} 1620 1494 0 0 {name=l143 sig_type=std_logic lab=D4_n2}
C {devices/lab_pin.sym} 1620 1464 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {D4 evaluate N 0.84: X device next to Y (no charge sharing when X = 0)} 1630 1504 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1464 0 0 {name=MND42c W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1434 0 0 {name=l145 sig_type=std_logic lab=D4_n2}
C {devices/lab_pin.sym} 1880 1464 0 0 {name=l146 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1920 1494 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 1464 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {D4 evaluate clock N 0.84: Y falls early in the c2-high half} 1930 1504 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1464 0 0 {name=MND42r W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1434 0 0 {name=l149 sig_type=std_logic lab=D4_y}
C {devices/lab_pin.sym} 2180 1464 0 0 {name=l150 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2220 1494 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1464 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {D4 reset N 0.42: Y = 0 so QB = 1 in reset (divider output 0)} 2230 1504 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1684 0 0 {name=MPD43a W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1714 0 0 {name=l153 sig_type=std_logic lab=q4b}
C {devices/lab_pin.sym} 80 1684 0 0 {name=l154 sig_type=std_logic lab=D4_y}
C {devices/lab_pin.sym} 120 1654 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1684 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {D4 stage 3 P 1.5: QB rise into the output inverter gate} 130 1724 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1684 0 0 {name=MND43c W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1654 0 0 {name=l157 sig_type=std_logic lab=q4b}
C {devices/lab_pin.sym} 380 1684 0 0 {name=l158 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 420 1714 0 0 {name=l159 sig_type=std_logic lab=D4_n3}
C {devices/lab_pin.sym} 420 1684 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {D4 stage 3 clock N 1: next to QB, so n3 never shares charge with QB} 430 1724 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1684 0 0 {name=MND43a W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1654 0 0 {name=l161 sig_type=std_logic lab=D4_n3}
C {devices/lab_pin.sym} 680 1684 0 0 {name=l162 sig_type=std_logic lab=D4_y}
C {devices/lab_pin.sym} 720 1714 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1684 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {D4 stage 3 N 1: QB fall one stage after c2 rises} 730 1724 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1684 0 0 {name=MPO4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1714 0 0 {name=l165 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 980 1684 0 0 {name=l166 sig_type=std_logic lab=q4b}
C {devices/lab_pin.sym} 1020 1654 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1684 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {O4 inv P 4: c4: 55 fF (8:4 stage, /8 clock, c4b inverter, 20 fF wire); not timing critical (8:4 slots are 2 ns)} 1030 1724 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1684 0 0 {name=MNO4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1654 0 0 {name=l169 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1280 1684 0 0 {name=l170 sig_type=std_logic lab=q4b}
C {devices/lab_pin.sym} 1320 1714 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 1684 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {O4 inv N 2: c4: 55 fF (8:4 stage, /8 clock, c4b inverter, 20 fF wire); not timing critical (8:4 slots are 2 ns)} 1330 1724 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1684 0 0 {name=MPO4b W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1714 0 0 {name=l173 sig_type=std_logic lab=c4b}
C {devices/lab_pin.sym} 1580 1684 0 0 {name=l174 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1620 1654 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1684 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {O4b inv P 3: c4b: 40 fF (8:4 stage, 20 fF wire); lags c4 by ~100 ps, harmless: C2MOS and pass-gate captures tolerate it} 1630 1724 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1684 0 0 {name=MNO4b W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1654 0 0 {name=l177 sig_type=std_logic lab=c4b}
C {devices/lab_pin.sym} 1880 1684 0 0 {name=l178 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1920 1714 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 1684 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {O4b inv N 1.5: c4b: 40 fF (8:4 stage, 20 fF wire); lags c4 by ~100 ps, harmless: C2MOS and pass-gate captures tolerate it} 1930 1724 0 0 0.15 0.15 {}
T {/8 on c4 rising (dynamic nodes float at most 2 ns)} 0 1843.9999999999998 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1992 0 0 {name=MPD81a W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2022 0 0 {name=l181 sig_type=std_logic lab=D8_s1}
C {devices/lab_pin.sym} 80 1992 0 0 {name=l182 sig_type=std_logic lab=q8b}
C {devices/lab_pin.sym} 120 1962 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1992 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {D8 stage 1 data P 0.84: X = !D while c4 low; 250 MHz toggle} 130 2032 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1992 0 0 {name=MPD81c W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2022 0 0 {name=l185 sig_type=std_logic lab=D8_x}
C {devices/lab_pin.sym} 380 1992 0 0 {name=l186 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 420 1962 0 0 {name=l187 sig_type=std_logic lab=D8_s1}
C {devices/lab_pin.sym} 420 1992 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {D8 stage 1 clock P 0.84: opens stage 1 while c4 low} 430 2032 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1992 0 0 {name=MND81a W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1962 0 0 {name=l189 sig_type=std_logic lab=D8_x}
C {devices/lab_pin.sym} 680 1992 0 0 {name=l190 sig_type=std_logic lab=q8b}
C {devices/lab_pin.sym} 720 2022 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1992 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {D8 stage 1 data N 0.42: X only falls while c4 high, Y is safe} 730 2032 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1992 0 0 {name=MPD82r W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2022 0 0 {name=l193 sig_type=std_logic lab=D8_s2}
C {devices/lab_pin.sym} 980 1992 0 0 {name=l194 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1020 1962 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1992 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {D8 reset P 1: off in reset, so rst's N pulls Y low unopposed} 1030 2032 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1992 0 0 {name=MPD82c W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2022 0 0 {name=l197 sig_type=std_logic lab=D8_y}
C {devices/lab_pin.sym} 1280 1992 0 0 {name=l198 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1320 1962 0 0 {name=l199 sig_type=std_logic lab=D8_s2}
C {devices/lab_pin.sym} 1320 1992 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {D8 precharge P 1: Y high within the c4-low half} 1330 2032 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1992 0 0 {name=MND82a W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1962 0 0 {name=l201 sig_type=std_logic lab=D8_y}
C {devices/lab_pin.sym} 1580 1992 0 0 {name=l202 sig_type=std_logic lab=D8_x}
C {devices/lab_pin.sym} 1620 2022 0 0 {name=l203 sig_type=std_logic lab=D8_n2}
C {devices/lab_pin.sym} 1620 1992 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {D8 evaluate N 0.84: X device next to Y (no charge sharing when X = 0)} 1630 2032 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1992 0 0 {name=MND82c W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1962 0 0 {name=l205 sig_type=std_logic lab=D8_n2}
C {devices/lab_pin.sym} 1880 1992 0 0 {name=l206 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1920 2022 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 1992 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {D8 evaluate clock N 0.84: Y falls early in the c4-high half} 1930 2032 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1992 0 0 {name=MND82r W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1962 0 0 {name=l209 sig_type=std_logic lab=D8_y}
C {devices/lab_pin.sym} 2180 1992 0 0 {name=l210 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2220 2022 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1992 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {D8 reset N 0.42: Y = 0 so QB = 1 in reset (divider output 0)} 2230 2032 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2212 0 0 {name=MPD83a W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2242 0 0 {name=l213 sig_type=std_logic lab=q8b}
C {devices/lab_pin.sym} 80 2212 0 0 {name=l214 sig_type=std_logic lab=D8_y}
C {devices/lab_pin.sym} 120 2182 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 2212 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {D8 stage 3 P 1.5: QB rise into the output inverter gate} 130 2252 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2212 0 0 {name=MND83c W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2182 0 0 {name=l217 sig_type=std_logic lab=q8b}
C {devices/lab_pin.sym} 380 2212 0 0 {name=l218 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 420 2242 0 0 {name=l219 sig_type=std_logic lab=D8_n3}
C {devices/lab_pin.sym} 420 2212 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {D8 stage 3 clock N 1: next to QB, so n3 never shares charge with QB} 430 2252 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2212 0 0 {name=MND83a W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2182 0 0 {name=l221 sig_type=std_logic lab=D8_n3}
C {devices/lab_pin.sym} 680 2212 0 0 {name=l222 sig_type=std_logic lab=D8_y}
C {devices/lab_pin.sym} 720 2242 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 2212 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {D8 stage 3 N 1: QB fall one stage after c4 rises} 730 2252 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2212 0 0 {name=MPO8 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2242 0 0 {name=l225 sig_type=std_logic lab=cw}
C {devices/lab_pin.sym} 980 2212 0 0 {name=l226 sig_type=std_logic lab=q8b}
C {devices/lab_pin.sym} 1020 2182 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 2212 0 0 {name=l228 sig_type=std_logic lab=VDD}
T {O8 inv P 3: cw: 30 fF (word-side clock tree root, 20 fF wire)} 1030 2252 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2212 0 0 {name=MNO8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2182 0 0 {name=l229 sig_type=std_logic lab=cw}
C {devices/lab_pin.sym} 1280 2212 0 0 {name=l230 sig_type=std_logic lab=q8b}
C {devices/lab_pin.sym} 1320 2242 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 2212 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {O8 inv N 1.5: cw: 30 fF (word-side clock tree root, 20 fF wire)} 1330 2252 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 2212 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 2182 0 0 {name=l233 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1600 2242 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {wire estimate: c2 route to the 4:2 stage} 1630 2252 0 0 0.15 0.15 {}
C {devices/capa.sym} 1900 2212 0 0 {name=Cw4 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1900 2182 0 0 {name=l235 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 1900 2242 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {wire estimate: c2b route to the 4:2 stage} 1930 2252 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 2212 0 0 {name=Cw5 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2200 2182 0 0 {name=l237 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 2200 2242 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {wire estimate: c4 route along the 8:4 stage} 2230 2252 0 0 0.15 0.15 {}
C {devices/capa.sym} 100 2432 0 0 {name=Cw6 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 100 2402 0 0 {name=l239 sig_type=std_logic lab=c4b}
C {devices/lab_pin.sym} 100 2462 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {wire estimate: c4b route along the 8:4 stage} 130 2472 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 2432 0 0 {name=Cw7 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 400 2402 0 0 {name=l241 sig_type=std_logic lab=cw}
C {devices/lab_pin.sym} 400 2462 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {wire estimate: cw route to the word-side clock tree root} 430 2472 0 0 0.15 0.15 {}
