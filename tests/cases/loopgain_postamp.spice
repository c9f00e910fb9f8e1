* Two-stage stand-in of the post-amplifier in the form Magic writes, for the loop gain hand check
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
* 1 uS of transconductance per unit of w/l and 1 fF of gate capacitance per um2
Gm d s g s {1e-6*w/l}
Cg g s {1e-15*w*l}
.ends sky130_fd_pr__nfet_01v8
.subckt postamp vin vcm out ibias open4 vdd vss
X0 first sum vcm vss sky130_fd_pr__nfet_01v8 w=20 l=1
R1 first vcm 100meg
C1a first vcm 80p
G2 vcm out first vcm 1m
R2 out vcm 50k
Rbias ibias vss 100k
* S4: 100 kOhm while open4 is low
Bs4 sum out I = v(sum, out) * (v(vdd, open4) > 0.9 ? 1e-5 : 1e-15)
X1 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X2 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X3 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X4 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X5 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X6 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X7 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X8 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X9 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X10 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X11 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X12 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X13 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X14 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X15 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X16 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X17 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X18 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X19 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X20 sum vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X21 sum out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends postamp
