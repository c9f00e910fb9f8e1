* Channel conversions at 1 pA and 100 pA with the controller in d_cosim

.param vref=0.8 vcm=0.8 vcmp=0.4 vth_hi=0.35 vth_lo=0.1 ibias=1u
.param fclk=50e6 i_first=1p i_second=100p

* the bias input is drawn from vdda, so that the supply's mean current holds both
Vdd vdda 0 {vdd}
Vss vssa 0 0
Ibias vdda ibias {ibias}
Vref vref 0 {vref}
Vcm vcm 0 {vcm}
Vcmp vcmp 0 {vcmp}
Vhi vth_hi 0 {vth_hi}
Vlo vth_lo 0 {vth_lo}

* 1 pA until the first reading is latched, then 100 pA, then nothing once a
* code under 8192 (the 100 pA one) is latched, so that the rest of the run
* holds no crossings. Each step comes with the reset of the next cycle,
* while S1 holds iin.
Bin iin 0 I = v(valid) < {vdd/2} ? {i_first} : v(code13) + v(code14) + v(code15) > {vdd/2} ? {i_second} : 0

* Newton's default current tolerance of 1 pA is the size of the input, and
* with it a step could settle on a false state of a floating node (V_N at
* -0.6 V, the integrator output at 2.7 V) that smaller steps never reach
.option abstol=1e-15 vntol=1e-7

Xdut vdda vssa iin vref vcm vcmp vth_hi vth_lo ibias open1 open3 open4 open5 close2 sel_hi sel_lo out channel

* the controller at 50 MHz and its bridges; the model's path must be absolute
.model controller d_cosim simulation="$ROOT/build/channel_ctrl.so"
.include $ROOT/benches/controller.inc

.control
tran 20n 1.8m 0 1u
let supply = v(vdda)[0]
let half = supply / 2

* each conversion ends as sel_lo falls with the code latched; a run in
* which either is missing fails here
meas tran t_end1 when v(sel_lo)=$&half fall=1
meas tran t_end2 when v(sel_lo)=$&half fall=2
meas tran t_arm1 when v(sel_hi)=$&half rise=1
meas tran t_arm2 when v(sel_hi)=$&half rise=2

* code and flags just after each latch
let low_bits = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7)
let high_bits = v(code8) + 2*v(code9) + 4*v(code10) + 8*v(code11) + 16*v(code12) + 32*v(code13) + 64*v(code14) + 128*v(code15)
let code = (low_bits + 256*high_bits) / supply
let after1 = t_end1 + 10e-9
let after2 = t_end2 + 10e-9
meas tran code_1pa find code at=$&after1
meas tran code_100pa find code at=$&after2
meas tran valid_level1 find v(valid) at=$&after1
meas tran valid_level2 find v(valid) at=$&after2
let valid_1pa = valid_level1 / supply
let valid_100pa = valid_level2 / supply
print code_1pa code_100pa valid_1pa valid_100pa

* pulse widths of out from arming on: the first rising edge, then the next one
meas tran t_first1 when v(out)=$&half rise=1 from=$&t_arm1
meas tran t_second1 when v(out)=$&half rise=2 from=$&t_arm1
meas tran t_first2 when v(out)=$&half rise=1 from=$&t_arm2
meas tran t_second2 when v(out)=$&half rise=2 from=$&t_arm2
let pw_1pa_us = 1e6 * (t_second1 - t_first1)
let pw_100pa_us = 1e6 * (t_second2 - t_first2)
let dead_1pa_us = 1e6 * (t_first1 - t_arm1)
print pw_1pa_us pw_100pa_us dead_1pa_us

* code against the measured width, the worse of the two conversions
let error_1pa_lsb = abs(code_1pa - (t_second1 - t_first1) * 50e6)
let error_100pa_lsb = abs(code_100pa - (t_second2 - t_first2) * 50e6)
let code_error_lsb = max(error_1pa_lsb, error_100pa_lsb)
print error_1pa_lsb error_100pa_lsb code_error_lsb

* conversion time at 1 pA, from the start of the cycle to the latch
let t_conv_us = 1e6 * t_end1
print t_conv_us

* mean supply current over each conversion cycle, the larger of the two
meas tran charge1 integ i(Vdd) from=0 to=$&t_end1
meas tran charge2 integ i(Vdd) from=$&t_end1 to=$&t_end2
let idd_1pa_ua = -1e6 * charge1 / t_end1
let idd_100pa_ua = -1e6 * charge2 / (t_end2 - t_end1)
let idd_ua = max(idd_1pa_ua, idd_100pa_ua)
print idd_1pa_ua idd_100pa_ua idd_ua
.endc
.end
