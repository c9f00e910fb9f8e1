.subckt sw a b
Cw0 a b 1.2e-15
L0 a b 1n
.ends sw
