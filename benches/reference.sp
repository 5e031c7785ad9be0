* wendqs reference deck: a ring of kit inverters, each with a fan-out of three
*
* CI times this deck alone before the sign-off stage, so that runs on machines
* of different speed compare.  Keep it fixed: a change here rescales every
* CPU figure quoted in reference-deck units.
.options klu reltol=1e-3

.subckt inv a y vdd
Xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

* one ring stage and its three loads
.subckt stage a y vdd
Xi a y vdd inv
Xf1 y f1 vdd inv
Xf2 y f2 vdd inv
Xf3 y f3 vdd inv
Cf1 f1 0 2f
Cf2 f2 0 2f
Cf3 f3 0 2f
.ends

Vdd vdd 0 {vdd}
Xs0 r0 r1 vdd stage
Xs1 r1 r2 vdd stage
Xs2 r2 r3 vdd stage
Xs3 r3 r4 vdd stage
Xs4 r4 r5 vdd stage
Xs5 r5 r6 vdd stage
Xs6 r6 r7 vdd stage
Xs7 r7 r8 vdd stage
Xs8 r8 r9 vdd stage
Xs9 r9 r10 vdd stage
Xs10 r10 r11 vdd stage
Xs11 r11 r12 vdd stage
Xs12 r12 r13 vdd stage
Xs13 r13 r14 vdd stage
Xs14 r14 r15 vdd stage
Xs15 r15 r16 vdd stage
Xs16 r16 r17 vdd stage
Xs17 r17 r18 vdd stage
Xs18 r18 r19 vdd stage
Xs19 r19 r20 vdd stage
Xs20 r20 r21 vdd stage
Xs21 r21 r22 vdd stage
Xs22 r22 r23 vdd stage
Xs23 r23 r24 vdd stage
Xs24 r24 r25 vdd stage
Xs25 r25 r26 vdd stage
Xs26 r26 r27 vdd stage
Xs27 r27 r28 vdd stage
Xs28 r28 r29 vdd stage
Xs29 r29 r30 vdd stage
Xs30 r30 r31 vdd stage
Xs31 r31 r32 vdd stage
Xs32 r32 r33 vdd stage
Xs33 r33 r34 vdd stage
Xs34 r34 r35 vdd stage
Xs35 r35 r36 vdd stage
Xs36 r36 r37 vdd stage
Xs37 r37 r38 vdd stage
Xs38 r38 r39 vdd stage
Xs39 r39 r40 vdd stage
Xs40 r40 r0 vdd stage

* start the ring from one low node
.ic v(r0)=0
.tran 1p 16n

.control
run
meas tran period trig v(r0) val=0.9 rise=1 targ v(r0) val=0.9 rise=2
print period
.endc
.end
