* integrator-like cell with a MiM line that lost a plate
.subckt integrator iin vref out ibias open1 open3 close2 vdd vss vwell
X0 iin sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
.ends integrator
