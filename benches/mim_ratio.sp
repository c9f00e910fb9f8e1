* MiM 20:1 array: capacitance and ratio
* The shared top plate sits at the supply with 1 V of AC at 1 MHz, and each
* bottom plate is held at ground through its own ammeter, so each capacitance
* is the current over 2 pi f V. A lone cap_mim_m3_1 of the unit size gives the model's value,
* and the difference is what the extracted wiring adds between the plates.

.param f=1meg

Vss vss 0 0
Vtop top 0 dc {vdd} ac 1
Vc1 c1 0 0
Vcf cf 0 0
Xdut top c1 cf vss mim_ratio_20_1

* one unit alone
Vunit unit 0 dc {vdd} ac 1
Xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
ac lin 1 1meg 1meg
let c1_ff = abs(i(Vc1)) / (2 * pi * 1e6) * 1e15
let cf_ff = abs(i(Vcf)) / (2 * pi * 1e6) * 1e15
let unit_ff = abs(i(Vunit)) / (2 * pi * 1e6) * 1e15
let ratio = c1_ff / cf_ff
let wiring_c1_pct = 100 * (c1_ff / (20 * unit_ff) - 1)
let wiring_cf_pct = 100 * (cf_ff / unit_ff - 1)
print c1_ff cf_ff ratio unit_ff wiring_c1_pct wiring_cf_pct
.endc
.end
