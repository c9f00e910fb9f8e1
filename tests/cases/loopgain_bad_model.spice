* two-pole loop with a device that no model defines, so ngspice stops
.subckt integrator iin vref out ibias open1 open3 close2 vdd vss vwell
G2 out vref iin vref 100u
R2 out vref 100k
X0 iin out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X9 out vss no_such_model
.ends integrator
