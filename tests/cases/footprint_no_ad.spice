* A FET line without its drain area
X0 d g s vss sky130_fd_pr__nfet_01v8 pd=6.95 as=1.9314 ps=13.9 w=6.66 l=0.5
