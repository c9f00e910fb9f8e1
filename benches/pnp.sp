* PNP array 1:8: Vbe and Delta Vbe
* 1 uA flows into the centre unit's emitter and 1 uA into the eight units
* around it together, a current density ratio of 8. Bases and collectors are
* at ground.

.param ibias=1u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vb b 0 0
I1 vdd e1 {ibias}
In vdd en {ibias}
Xdut e1 en b vss pnp_1_8

.control
op
let vbe_mv = v(e1) * 1000
let dvbe_mv = (v(e1) - v(en)) * 1000
print vbe_mv dvbe_mv
.endc
.end
