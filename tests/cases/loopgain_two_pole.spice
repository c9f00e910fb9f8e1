* Two-pole loop closed through a MiM from out to iin, for the loop gain hand check
.subckt integrator iin vref out ibias open1 open3 close2 vdd vss vwell
G1 0 first iin vref 1u
R1 first vref 1g
C1 first vref 1.59p
G2 out vref first vref 100u
R2 out vref 100k
X0 iin out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cp iin vss 50f
Rbias ibias vss 100k
.ends integrator
