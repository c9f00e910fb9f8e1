* Resistor string: total resistance and tap ratios
* The supply is put across the string from a to b, and b returns through an
* ammeter. The taps are read as fractions of the voltage across the string.

Vdd a 0 {vdd}
Vb b 0 0
Vss vss 0 0
Xdut a t1 t2 t3 t4 b vss res_string_1meg

.control
op
let total_kohm = v(a) / i(Vb) / 1000
let tap1_ratio = v(t1) / v(a)
let tap2_ratio = v(t2) / v(a)
let tap3_ratio = v(t3) / v(a)
let tap4_ratio = v(t4) / v(a)
print total_kohm tap1_ratio tap2_ratio tap3_ratio tap4_ratio
.endc
.end
