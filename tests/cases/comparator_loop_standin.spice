* Stand-in for the comparator in auto-zero: two ideal transconductance stages
* with one pole each, the second driving vn, which S5 joins to the inverting
* input. The loop gain is gm1 R1 gm2 R2 / ((1 + s R1 C1) (1 + s R2 C2)).
.subckt comparator vin vcmp vth_hi vth_lo sel_hi sel_lo open5 ibias out vdd vss
Rvp vcmp vp 1
Gfirst vss n1 vp vn {standin_gm1}
R1 n1 vss {standin_r1}
C1 n1 vss {standin_c1}
Gsecond vss vn n1 vss {standin_gm2}
R2 vn vss {standin_r2}
C2 vn vss {standin_c2}
Rout out vss 1meg
Rbias ibias vss 100k
.ends comparator
