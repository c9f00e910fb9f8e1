.subckt one a b
Cw0 a b 1e-15
.ends one
.subckt two a b
Cw0 a b 1e-15
.ends two
