* post-amplifier-like cell in the form Magic writes, no gate on sum
.subckt postamp vin vcm out ibias open4 vdd vss
X0 stage1 vcm tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
X1 tail vcm stage1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4
+ as=1 ps=4 w=2 l=1
X2 diode vcm tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
X3 sum open4 out vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15
X4 sum vin sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 sum out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 sum out 3.1e-16
Cw1 sum vss 2.0e-15
.ends postamp
