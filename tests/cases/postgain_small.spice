* post-amplifier-like cell in the form Magic writes: C1 of four units, C_F of one, wiring
.subckt postamp vin vcm out ibias open4 vdd vss
X0 sum vin sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 sum vin sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 vin sum sky130_fd_pr__cap_mim_m3_1 l=5
+ w=5
X3 sum vin sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 sum out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 zero out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
Cw0 sum vin 2e-15
Cw1 out sum 5e-16
Cw2 sum vss 4e-15
.ends postamp
