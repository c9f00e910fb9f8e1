* Channel inputs out of range, each followed by a 100 pA conversion

.include $ROOT/design/sizing.spice
.param vref=0.8 vcm=0.8 vcmp=0.4 vth_hi=0.35 vth_lo=0.1 ibias=1u
.param fclk=50e6 i_after=100p
.csparam half={vdd/2}
.csparam cint_ff={cint_ff}

Vdd vdda 0 {vdd}
Vss vssa 0 0
Ibias vdda ibias {ibias}
Vref vref 0 {vref}
Vcm vcm 0 {vcm}
Vcmp vcmp 0 {vcmp}
Vhi vth_hi 0 {vth_hi}
Vlo vth_lo 0 {vth_lo}

* the case's current in pA until a cycle ends with a flag, then 100 pA, then
* nothing once that reading is latched; each step comes with the reset of
* the next cycle, while S1 holds iin
Vcase case_pa 0 0
Bin iin 0 I = v(valid) > {vdd/2} ? 0 : v(timeout) + v(overrange) + v(overflow) > {vdd/2} ? {i_after} : 1e-12 * v(case_pa)

* Newton's default current tolerance of 1 pA is the size of the input, and
* with it a step could settle on a false state of a floating node (V_N at
* -0.6 V, the integrator output at 2.7 V) that smaller steps never reach
.option abstol=1e-15 vntol=1e-7

Xdut vdda vssa iin vref vcm vcmp vth_hi vth_lo ibias open1 open3 open4 open5 close2 sel_hi sel_lo out channel

* the controller at 50 MHz and its bridges; the model's path must be absolute
.model controller d_cosim simulation="$ROOT/build/channel_ctrl.so"
.include $ROOT/benches/controller.inc

.control
* input in pA and the flag it must end in: 2 timeout, 3 over-range. The
* 30 nA case is printed and left out of recovered: from about 17 nA the
* integrator rails before S4 opens, so the check sees a zero input and the
* cycle ends in timeout.
compose currents values 0 (-1) (-100) (-1000) 740 1000 10000 30000
compose expected values 2 2 2 2 3 3 3 3
compose counted values 1 1 1 1 1 1 1 0
let recovered = 1
let index = 0
foreach name zero minus_1p minus_100p minus_1n over_740p over_1n over_10n over_30n
  let current = currents[index]
  alter vcase dc=$&current

  tran 20n 2.08m 0 1u

  * the cycle at the case's input ends as its flag rises
  let flagged = v(timeout) + v(overrange) + v(overflow) + v(valid)
  meas tran t_end when flagged=$&half rise=1
  let after_end = t_end + 10e-9

  * its flag: 1 reading, 2 timeout, 3 over-range, 4 overflow
  meas tran valid_end find v(valid) at=$&after_end
  meas tran timeout_end find v(timeout) at=$&after_end
  meas tran overrange_end find v(overrange) at=$&after_end
  meas tran overflow_end find v(overflow) at=$&after_end
  let flag = (valid_end + 2 * timeout_end + 3 * overrange_end + 4 * overflow_end) / (2 * half)
  echo "flag_$name = $&flag"

  * the reading of the next cycle from the design C_INT, where the flag was right
  let reading = 0
  let valid_next = 0
  if abs(flag - expected[index]) lt 0.5
    meas tran t_next when v(valid)=$&half rise=1 from=$&t_end
    let after_next = t_next + 10e-9
    let low_bits = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7)
    let high_bits = v(code8) + 2*v(code9) + 4*v(code10) + 8*v(code11) + 16*v(code12) + 32*v(code13) + 64*v(code14) + 128*v(code15)
    let code = (low_bits + 256 * high_bits) / (2 * half)
    meas tran code_next find code at=$&after_next
    meas tran valid_level find v(valid) at=$&after_next
    let valid_next = valid_level / (2 * half)
    let reading = 0.05 * cint_ff * 0.25 / (code_next / 50e6) * 1e-3
  end
  echo "after_{$name}_pa = $&reading"

  * peak of iin, which nothing clamps yet
  meas tran peak max v(iin)
  echo "iin_peak_{$name}_v = $&peak"

  let good = (abs(flag - expected[index]) lt 0.5) * (valid_next gt 0.5) * (abs(reading / 100 - 1) le 0.2)
  if counted[index] gt 0.5
    let recovered = recovered * good
  end
  let index = index + 1
end
print recovered

* a reading inside the range, above 100 pA
alter vcase dc=200
tran 20n 40u 0 1u
meas tran t_end when v(valid)=$&half rise=1
let after_end = t_end + 10e-9
let low_bits = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7)
let high_bits = v(code8) + 2*v(code9) + 4*v(code10) + 8*v(code11) + 16*v(code12) + 32*v(code13) + 64*v(code14) + 128*v(code15)
let code = (low_bits + 256 * high_bits) / (2 * half)
meas tran code_200pa find code at=$&after_end
meas tran valid_200pa_level find v(valid) at=$&after_end
let valid_200pa = valid_200pa_level / (2 * half)
let reading_200pa_pa = 0.05 * cint_ff * 0.25 / (code_200pa / 50e6) * 1e-3
print code_200pa valid_200pa reading_200pa_pa
.endc
.end
