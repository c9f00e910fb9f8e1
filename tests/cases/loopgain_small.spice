* integrator-like cell in the form Magic writes, two MiMs and wiring
.subckt integrator vdd vss iin out vref ibias open1 open3 close2 vwell
X0 zero out sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X1 iin out sky130_fd_pr__cap_mim_m3_1 l=4.5
+ w=4.5
X2 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
Cw0 out iin 8.3e-16
Cw1 out vss 2.1e-15
Cw2 iin vref 1.2e-15
Rsubstrate untied_substrate 0 1m
.ends integrator
