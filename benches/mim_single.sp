* Single MiM capacitor: capacitance
* The top plate sits at the supply with 1 V of AC at 1 MHz, and the bottom
* plate is held at ground through an ammeter. A lone cap_mim_m3_1 of the same
* size gives the model's value, and the difference is what the extracted wiring
* adds between the plates.

Vss vss 0 0
Vtop top 0 dc {vdd} ac 1
Vbot bot 0 0
Xdut top bot vss mim_single_45f

* the unit alone
Vunit unit 0 dc {vdd} ac 1
Xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

.control
ac lin 1 1meg 1meg
let c_ff = abs(i(Vbot)) / (2 * pi * 1e6) * 1e15
let unit_ff = abs(i(Vunit)) / (2 * pi * 1e6) * 1e15
let wiring_pct = 100 * (c_ff / unit_ff - 1)
print c_ff unit_ff wiring_pct
.endc
.end
