* integrator-like cell with C_INT split in two units
.subckt integrator iin vref out ibias open1 open3 close2 vdd vss vwell
X0 iin out sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
X1 out iin sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
.ends integrator
