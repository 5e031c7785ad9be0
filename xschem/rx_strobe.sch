v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -600 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -560 -600 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -420 -600 0 0 {name=p3 lab=en}
C {devices/opin.sym} -280 -600 0 0 {name=p4 lab=ck}
C {devices/opin.sym} -700 -560 0 0 {name=p5 lab=ckb}
C {devices/iopin.sym} -560 -560 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -420 -560 0 0 {name=p7 lab=VSS}
T {rx_strobe: differential strobe receiver to CMOS (1 GHz forwarded strobe, near rail-to-rail RC edges).} -720 -800 0 0 0.3 0.3 {}
T {Two identical chains of four inversions: in_p -> ap -> bp -> cp -> ck and in_n -> an -> bn -> cn -> ckb.} -720 -755 0 0 0.2 0.2 {}
T {Cross-coupled inverters tie ap/an (weak) and cp/cn (as strong as stage 3): each edge of ck is pulled by one rising and one} -720 -730 0 0 0.2 0.2 {}
T {falling path at once, so the input trip point (which does not track VDD/2 over corners) and P/N mismatch cancel in the duty.} -720 -705 0 0 0.2 0.2 {}
T {en low: shared head and tail off, ap parked high and an parked low, so ck = 0 and ckb = 1. ck and ckb should carry equal loads.} -720 -680 0 0 0.2 0.2 {}
T {enable} -40 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 150 0 0 {name=l2 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 120 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 120 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MP0: en inverter, static: minimum, 2:1} 45 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 120 0 0 {name=MN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 90 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 380 150 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 120 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 380 120 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {MN0: en inverter, static: minimum} 405 75 0 0 0.2 0.2 {}
T {input stage: two inverters, P sources on a shared head sp, N sources on a shared tail sn} -40 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=MPh W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 490 0 0 {name=l10 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -20 460 0 0 {name=l11 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 460 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {MPh: head switch: about the two input P together; one of them conducts at a time, so sp stays near VDD} 45 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 460 0 0 {name=MNt W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 430 0 0 {name=l13 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 380 490 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 460 0 0 {name=l15 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 380 460 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {MNt: tail switch: twice the two input N together} 405 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 460 0 0 {name=MP1p W=4.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 0 {name=l17 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 740 490 0 0 {name=l18 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 700 460 0 0 {name=l19 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 740 460 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {MP1p: input in_p: 4.5:1 over N brings the trip point near VDD/2 at tt; the cross-coupling takes out the rest} 765 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 460 0 0 {name=MN1p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l21 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l22 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l23 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 1100 460 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {MN1p: input in_p: 1 um keeps the pad load near 6.6 fF} 1125 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 460 0 0 {name=MP1n W=4.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l25 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1460 490 0 0 {name=l26 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1420 460 0 0 {name=l27 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {MP1n: input in_n: 4.5:1 over N brings the trip point near VDD/2 at tt; the cross-coupling takes out the rest} 1485 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 460 0 0 {name=MN1n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l29 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l30 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1780 460 0 0 {name=l31 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1820 460 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {MN1n: input in_n: 1 um keeps the pad load near 6.6 fF} 1845 415 0 0 0.2 0.2 {}
T {parking and its dummies (same junction load on ap and an)} -40 710 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP1pk W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 830 0 0 {name=l34 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -20 800 0 0 {name=l35 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 800 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {MP1pk: parks ap high when en = 0 (ck low); beats MNx1b (0.75 um)} 45 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=MN1pd W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 770 0 0 {name=l37 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 380 830 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 800 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 800 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {MN1pd: dummy, always off: matches MN1nk on an} 405 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MN1nk W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 0 {name=l41 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 740 830 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 800 0 0 {name=l43 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 740 800 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {MN1nk: parks an low when en = 0 (ckb high)} 765 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 800 0 0 {name=MP1nd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l46 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {MP1nd: dummy, always off: matches MP1pk on ap} 1125 755 0 0 0.2 0.2 {}
T {cross-coupling after the input stage (weak): starts pulling the two input edges together} -40 1050 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=MPx1a W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l50 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l51 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 20 1140 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {MPx1a: 3/4 of the input N (ratio 2.7): aligns without latching the slow input edge} 45 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1140 0 0 {name=MNx1a W=0.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1110 0 0 {name=l53 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 1140 0 0 {name=l55 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 380 1140 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {MNx1a: ap -> an} 405 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1140 0 0 {name=MPx1b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1110 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l58 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 700 1140 0 0 {name=l59 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 740 1140 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {MPx1b: an -> ap, same as MPx1a} 765 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1140 0 0 {name=MNx1b W=0.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1110 0 0 {name=l61 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1140 0 0 {name=l63 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1100 1140 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {MNx1b: an -> ap} 1125 1095 0 0 0.2 0.2 {}
T {stages 2 and 3} -40 1390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1480 0 0 {name=MP2p W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l66 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l67 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 20 1480 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {MP2p: stage 2: sharpens a; fan-out about 4} 45 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1480 0 0 {name=MN2p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1450 0 0 {name=l69 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 380 1510 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 1480 0 0 {name=l71 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 380 1480 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {MN2p: stage 2} 405 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1480 0 0 {name=MP3p W=3.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1450 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1510 0 0 {name=l74 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 700 1480 0 0 {name=l75 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 740 1480 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {MP3p: stage 3: drives the output stage and the strong cross-coupling} 765 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1480 0 0 {name=MN3p W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1450 0 0 {name=l77 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1100 1510 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1480 0 0 {name=l79 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1100 1480 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {MN3p: stage 3} 1125 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1480 0 0 {name=MP2n W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1450 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 1510 0 0 {name=l82 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1420 1480 0 0 {name=l83 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1460 1480 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {MP2n: stage 2: sharpens a; fan-out about 4} 1485 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1480 0 0 {name=MN2n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1450 0 0 {name=l85 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1820 1510 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1480 0 0 {name=l87 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1820 1480 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {MN2n: stage 2} 1845 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MP3n W=3.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l90 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l91 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {MP3n: stage 3: drives the output stage and the strong cross-coupling} 45 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1700 0 0 {name=MN3n W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1670 0 0 {name=l93 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 380 1730 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 1700 0 0 {name=l95 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {MN3n: stage 3} 405 1655 0 0 0.2 0.2 {}
T {cross-coupling before the output stage, as strong as stage 3: sets the duty error (tt/ss/ff within 1.3 ps)} -40 1950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2040 0 0 {name=MPx3a W=3.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l98 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} -20 2040 0 0 {name=l99 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 20 2040 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {MPx3a: cp -> cn: equal to stage 3; half strength left 3-4 ps of corner spread} 45 1995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2040 0 0 {name=MNx3a W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2010 0 0 {name=l101 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 380 2070 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 2040 0 0 {name=l103 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 380 2040 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {MNx3a: cp -> cn} 405 1995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2040 0 0 {name=MPx3b W=3.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2010 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 2070 0 0 {name=l106 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 700 2040 0 0 {name=l107 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 740 2040 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {MPx3b: cn -> cp} 765 1995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2040 0 0 {name=MNx3b W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2010 0 0 {name=l109 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1100 2070 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2040 0 0 {name=l111 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1100 2040 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {MNx3b: cn -> cp} 1125 1995 0 0 0.2 0.2 {}
T {output stage: the delay line input, about 20 fF with its wire} -40 2290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2380 0 0 {name=MP4p W=4.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2350 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2410 0 0 {name=l114 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -20 2380 0 0 {name=l115 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 20 2380 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {MP4p: output: 20 fF in about 35 ps; 4.65:2 centres the duty error between ss, 1.71 V, -40 C (-3.9 ps) and ff, 1.71 V, 125 C (+3.3 ps); 4.5 left -5.5 ps at the first} 45 2335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2380 0 0 {name=MN4p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2350 0 0 {name=l117 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 380 2410 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 2380 0 0 {name=l119 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 380 2380 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {MN4p: output} 405 2335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2380 0 0 {name=MP4n W=4.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2350 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 2410 0 0 {name=l122 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 700 2380 0 0 {name=l123 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 740 2380 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {MP4n: output, same as ck for low skew} 765 2335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2380 0 0 {name=MN4n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2350 0 0 {name=l125 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1100 2410 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2380 0 0 {name=l127 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1100 2380 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {MN4n: output} 1125 2335 0 0 0.2 0.2 {}
