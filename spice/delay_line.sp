* delay_line: strobe delay, 256 codes

* switched MIM units: a transmission gate from the stage node x to the
* plate b, and n MIM units of 1 x 1 um (top plate VSS, b on metal 3).  The
* gate scales with n (about 3 kohm against each 2.8 fF unit), so every group
* follows a ramp alike and each unit adds the same delay.
.subckt dl_unit8 x c cb VDD VSS
XMN x c b VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=8
XMP x cb b VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=8
XC VSS b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=8
.ends dl_unit8

.subckt dl_unit4 x c cb VDD VSS
XMN x c b VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=4
XMP x cb b VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=4
XC VSS b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=4
.ends dl_unit4

.subckt dl_unit2 x c cb VDD VSS
XMN x c b VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=2
XMP x cb b VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=2
XC VSS b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=2
.ends dl_unit2

.subckt dl_unit1 x c cb VDD VSS
XMN x c b VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XMP x cb b VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XC VSS b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
.ends dl_unit1

* stage: starved inverter a -> x, restoring inverters x -> z -> y
* Sixteen units on x: 8 on code7, 4 on code6, 2 on code5, 1 on code4, 1 on s.
* The restoring inverters give the next stage a sharp edge, so a stage's delay
* is its own load over its own current and does not depend on its neighbour.
.subckt dl_stage a y vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 s sb VDD VSS
* starve devices at L = 0.3 for output resistance, 2.5x the bias diodes:
* about 1.1 mA (NMOS) and 1.6 mA (PMOS) while switching, one unit about 5 ps at tt
XMPT p vbq VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=5 nf=1 m=30
XMNT n vbn VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=5 nf=1 m=10
* switches: wide, because at ss the node's tail near the rail is set by the
* switch, and 8/4 um left the 16-unit node unsettled after a half period
XMPS x a p VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 m=1
XMNS x a n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 m=1
* restoring inverters: a light first one on x, a second that drives the next switches
XMPR z x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMNR z x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XMPB y z VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
XMNB y z VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 m=1
XU7 x c7 cb7 VDD VSS dl_unit8
XU6 x c6 cb6 VDD VSS dl_unit4
XU5 x c5 cb5 VDD VSS dl_unit2
XU4 x c4 cb4 VDD VSS dl_unit1
XU0 x s sb VDD VSS dl_unit1
.ends dl_stage

.subckt delay_line in code0 code1 code2 code3 code4 code5 code6 code7 out outb VDD VSS
*.PININFO in:I code0:I code1:I code2:I code3:I code4:I code5:I code6:I code7:I out:O outb:O VDD:B VSS:B

* bias
* constant-gm core: MB1 (4/0.5) against MB2 (4 x 4/0.5) with R1 in MB2's source, about 54 uA
XMB1 g1 g1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB2 vbp g1 nr VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=4
XR1 VSS nr VSS sky130_fd_pr__res_high_po W=1 L=4.35 mult=1 m=1
XMB3 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=15 nf=1 m=1
XMB4 g1 vbp VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=15 nf=1 m=1
* 8x copy into the NMOS starve diode, 1.5x that into the PMOS one; stages
* alternate, so the difference cancels between neighbours
XMB5 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=15 nf=1 m=8
XMB6 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=5 nf=1 m=4
XMB7 vbq vbn VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=5 nf=1 m=6
XMB8 vbq vbq VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=15 nf=1 m=4
* start-up: a long weak pull-up lifts st until the core conducts and MS3 pulls it down
XMS1 st VSS VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 m=1
XMS2 vbp st VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 m=1
XMS3 st g1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
* decoupling of the starve gates against the strobe's kick (20 x 20 um each)
XCB1 vbn VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XCB2 VDD vbq sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* code drivers
* Every code line runs through all 16 stages (about 0.3 pF of wire, extracted),
* so each driver settles its line in about 0.2 ns whatever its bit.
XDP0 cb0 code0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XDN0 cb0 code0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XEP0 c0 cb0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XEN0 c0 cb0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XDP1 cb1 code1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XDN1 cb1 code1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XEP1 c1 cb1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XEN1 c1 cb1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XDP2 cb2 code2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XDN2 cb2 code2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XEP2 c2 cb2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XEN2 c2 cb2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XDP3 cb3 code3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XDN3 cb3 code3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XEP3 c3 cb3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XEN3 c3 cb3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XDP4 cb4 code4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XDN4 cb4 code4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XEP4 c4 cb4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XEN4 c4 cb4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XDP5 cb5 code5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XDN5 cb5 code5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XEP5 c5 cb5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XEN5 c5 cb5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XDP6 cb6 code6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XDN6 cb6 code6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XEP6 c6 cb6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XEN6 c6 cb6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XDP7 cb7 code7 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XDN7 cb7 code7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
XEP7 c7 cb7 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XEN7 c7 cb7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1

* 16 stages
* The last unit carries the small bits, the same bit on both stages of a pair,
* pairs in ruler order.  Every carry then moves all 16 stages alike, and each
* bit has as many units on rising as on falling nodes, so the starved devices'
* rise/fall difference cancels at every code.
XS1  in  y1  vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c3 cb3 VDD VSS dl_stage
XS2  y1  y2  vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c3 cb3 VDD VSS dl_stage
XS3  y2  y3  vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c2 cb2 VDD VSS dl_stage
XS4  y3  y4  vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c2 cb2 VDD VSS dl_stage
XS5  y4  y5  vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c3 cb3 VDD VSS dl_stage
XS6  y5  y6  vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c3 cb3 VDD VSS dl_stage
XS7  y6  y7  vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c1 cb1 VDD VSS dl_stage
XS8  y7  y8  vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c1 cb1 VDD VSS dl_stage
XS9  y8  y9  vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c3 cb3 VDD VSS dl_stage
XS10 y9  y10 vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c3 cb3 VDD VSS dl_stage
XS11 y10 y11 vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c2 cb2 VDD VSS dl_stage
XS12 y11 y12 vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c2 cb2 VDD VSS dl_stage
XS13 y12 y13 vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c3 cb3 VDD VSS dl_stage
XS14 y13 y14 vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c3 cb3 VDD VSS dl_stage
* last pair: code0, and a dummy unit held off
XS15 y14 y15 vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 c0 cb0 VDD VSS dl_stage
XS16 y15 s   vbn vbq c7 cb7 c6 cb6 c5 cb5 c4 cb4 VSS VDD VDD VSS dl_stage

* output: out = not(not(s)), outb = not(tg(s))
* The transmission gate stands for one inverter's delay.  XMIN sets out's high
* time to the input's at tt, ss and ff; a cross pair on a and b was dropped
* because fighting it cost s 8 to 11 ps of duty error, varying by corner.
XMTN a VDD s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
XMTP a VSS s VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
XMIP b s VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 m=1
XMIN b s VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.95 nf=1 m=1
XMOP out b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=1 m=1
XMON out b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 m=1
XMOBP outb a VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=1 m=1
XMOBN outb a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 m=1
XMXP1 outb out VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMXN1 outb out VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMXP2 out outb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMXN2 out outb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends delay_line
