* two devices and their wiring, in the form Magic writes
.subckt sw a b gs gd vref
X0 a gs b vref sky130_fd_pr__nfet_01v8 ad=0.125 pd=1 as=0.25 ps=2 w=0.5 l=0.15
X1 a gd a vref sky130_fd_pr__nfet_01v8 ad=0.125 pd=1 as=0.5 ps=4 w=0.5 l=0.15
Cw0 a b 1.21126e-15
Cw1 a gd 1.14e-17
Cw2 gs a 5.31e-17
Cw3 a vref 8.0692e-16
Cw4 b vref 1.43944e-15
Cw5 a gd 2.6f
C6 gs gd
+ 40a
Rsubstrate untied_substrate 0 1m
.ends sw
