* PNP arrays 1:8 and 1:24: Vbe and Delta Vbe
* In each array 1 uA flows into the centre unit's emitter and 1 uA into the
* units around it together, a current density ratio of 8 or 24. Bases and
* collectors are at ground.

.param ibias=1u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vb b 0 0
I1 vdd e1 {ibias}
In vdd en {ibias}
Xdut e1 en b vss pnp_1_8
I1_24 vdd e1_24 {ibias}
In_24 vdd en_24 {ibias}
Xdut24 e1_24 en_24 b vss pnp_1_24

.control
op
let vbe_mv = v(e1) * 1000
let dvbe_mv = (v(e1) - v(en)) * 1000
let vbe_24_mv = v(e1_24) * 1000
let dvbe_24_mv = (v(e1_24) - v(en_24)) * 1000
print vbe_mv dvbe_mv vbe_24_mv dvbe_24_mv
.endc
.end
