* fingers of three devices, as Magic writes them
.subckt cell a y VDD VSS
X0 y a VDD VDD sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.4 ps=3.0 w=5 l=0.15
X1 VDD a y VDD sky130_fd_pr__pfet_01v8 ad=0.4 pd=3.0 as=0.725 ps=5.29 w=5 l=0.15
X2 y a VDD VDD sky130_fd_pr__pfet_01v8 ad=0.4 pd=3.0 as=0.4 ps=3.0 w=5 l=0.15
X3 y a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.3 ps=2.0 w=2 l=0.15
X4 y a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.3 ps=2.0 w=1 l=0.15
X5 y VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X6 y VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X7 VSS y sky130_fd_pr__cap_mim_m3_1 l=1 w=1
Cw0 y VSS 2.5e-15
Cw1 a y 0.3e-15
.ends
