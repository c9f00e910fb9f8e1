* Comparator hysteresis, V_N held by a source and swept down and up through vth_hi

.param vcmp=0.4 vth_hi=0.35 vth_lo=0.1 ibias=1u span=5m slope_vn=0.044e3

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Vvcmp vcmp 0 {vcmp}
Vhi vth_hi 0 {vth_hi}
Vlo vth_lo 0 {vth_lo}
Vsh sel_hi 0 {vdd}
Vsl sel_lo 0 0
Vo5 open5 0 {vdd}
Vvin vin 0 0.8

* The source on the probe vn takes the place of C2, so that out's edges do not
* kick V_N; the ramp is 10 fA equivalent, slow enough that the delay adds about 0.3 mV.
Vforce xdut.vn 0 PWL(0 {vth_hi+span} {2*span/slope_vn} {vth_hi-span} {4*span/slope_vn} {vth_hi+span})

Xdut vin vcmp vth_hi vth_lo sel_hi sel_lo open5 ibias out vdd vss comparator

.control
tran 10n 454u 0 100n
meas tran t_rise when v(out)={vdd/2} rise=1
meas tran t_fall when v(out)={vdd/2} fall=1 from=t_rise
meas tran vn_rise find v(xdut.vn) at=t_rise
meas tran vn_fall find v(xdut.vn) at=t_fall
let hysteresis_mv = 1000 * (vn_fall - vn_rise)
print hysteresis_mv
.endc
.end
