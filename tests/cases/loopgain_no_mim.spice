* integrator-like cell whose C_INT is missing
.subckt integrator iin vref out ibias open1 open3 close2 vdd vss vwell
X0 zero out sky130_fd_pr__cap_mim_m3_1 l=15 w=15
Cw0 out iin 8.3e-16
.ends integrator
