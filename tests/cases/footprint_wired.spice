* Drain d on two regions, one as a source of a turned finger
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0 as=2.0 ps=7.0 w=6.66 l=0.5
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=6.0 as=0.25 ps=7.0 w=6.66 l=0.5
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=3.0 pd=6.0 as=3.0 ps=7.0 w=6.66 l=0.5
