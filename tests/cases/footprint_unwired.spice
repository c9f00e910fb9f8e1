* Four unwired fingers as Magic's generator draws them, source regions at both ends
X0 dev/a_n187_n666# dev/a_n287_n754# dev/a_n345_n666# VSUBS sky130_fd_pr__nfet_01v8 ad=0.9657 pd=6.95 as=1.9314 ps=13.9 w=6.66 l=0.5
X1 dev/a_287_n666# dev/a_187_n754# dev/a_129_n666# VSUBS sky130_fd_pr__nfet_01v8 ad=1.9314 pd=13.9 as=0.9657 ps=6.95 w=6.66 l=0.5
X2 dev/a_129_n666# dev/a_29_n754# dev/a_n29_n666# VSUBS sky130_fd_pr__nfet_01v8 ad=0.9657 pd=6.95 as=0.9657 ps=6.95 w=6.66 l=0.5
X3 dev/a_n29_n666# dev/a_n129_n754# dev/a_n187_n666# VSUBS sky130_fd_pr__nfet_01v8 ad=0.9657 pd=6.95 as=0.9657 ps=6.95 w=6.66 l=0.5
