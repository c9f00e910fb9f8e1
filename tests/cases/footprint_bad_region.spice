* A named net where an unwired device has only regions
X0 d dev/a_1_2# dev/a_3_4# VSUBS sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0 as=2.0 ps=7.0 w=6.66 l=0.5
