* integrator-like cell without its vwell port
.subckt integrator iin vref out ibias open1 open3 close2 vdd vss
X0 iin out sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
.ends integrator
