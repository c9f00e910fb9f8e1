* MiM ratio arrays: capacitance, ratio and top plate to shield
* Each shared top plate sits at the supply with 1 V of AC at 1 MHz, and each
* bottom plate and each shield is held at ground through its own ammeter, so
* each capacitance is the current over 2 pi f V. A lone cap_mim_m3_1 of the
* unit size gives the model's value, and the difference is what the extracted
* wiring adds between the plates.

.param f=1meg

* 20:1
Vss vss 0 0
Vtop top 0 dc {vdd} ac 1
Vc1 c1 0 0
Vcf cf 0 0
Xdut top c1 cf vss mim_ratio_20_1

* 1:1
Vss_1_1 vss_1_1 0 0
Vtop_1_1 top_1_1 0 dc {vdd} ac 1
Va_1_1 a_1_1 0 0
Vb_1_1 b_1_1 0 0
Xdut_1_1 top_1_1 a_1_1 b_1_1 vss_1_1 mim_ratio_1_1

* 7:2
Vss_7_2 vss_7_2 0 0
Vtop_7_2 top_7_2 0 dc {vdd} ac 1
Va_7_2 a_7_2 0 0
Vb_7_2 b_7_2 0 0
Xdut_7_2 top_7_2 a_7_2 b_7_2 vss_7_2 mim_ratio_7_2

* one unit alone
Vunit unit 0 dc {vdd} ac 1
Xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let c1_ff = abs(i(Vc1)) * scale
let cf_ff = abs(i(Vcf)) * scale
let unit_ff = abs(i(Vunit)) * scale
let ratio = c1_ff / cf_ff
let wiring_c1_pct = 100 * (c1_ff / (20 * unit_ff) - 1)
let wiring_cf_pct = 100 * (cf_ff / unit_ff - 1)
let error_20_1_pct = 100 * (ratio / 20 - 1)
let shield_20_1_ff = abs(i(Vss)) * scale
let ratio_1_1 = abs(i(Va_1_1)) / abs(i(Vb_1_1))
let error_1_1_pct = 100 * (ratio_1_1 - 1)
let shield_1_1_ff = abs(i(Vss_1_1)) * scale
let ratio_7_2 = abs(i(Va_7_2)) / abs(i(Vb_7_2))
let error_7_2_pct = 100 * (ratio_7_2 / 3.5 - 1)
let shield_7_2_ff = abs(i(Vss_7_2)) * scale
print c1_ff cf_ff ratio unit_ff wiring_c1_pct wiring_cf_pct error_20_1_pct shield_20_1_ff
print ratio_1_1 error_1_1_pct shield_1_1_ff ratio_7_2 error_7_2_pct shield_7_2_ff
.endc
.end
