* Stand-in header for the loop gain tests: supply and a plain MiM model of 2 fF/um2
.param vdd=1.8
.option gmin=1e-15
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C0 c0 c1 {2e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1
