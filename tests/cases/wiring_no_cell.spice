* capacitors outside any subcircuit
Cw0 a b 1e-15
