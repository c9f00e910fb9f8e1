.subckt sw a b
Cw0 a b 1.2x-15
.ends sw
