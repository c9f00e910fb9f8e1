* Comparator at the 100 pA ramp (44 mV/us at V_N), through vth_hi and then vth_lo

.param vcmp=0.4 vth_hi=0.35 vth_lo=0.1 vin0=0.8 ibias=1u
.param slope_vn=44e3 coupling=0.957
.param t_open=3u t_arm=3.2u t_swap=5.2u t_stop=12u

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Vvcmp vcmp 0 {vcmp}
Vhi vth_hi 0 {vth_hi}
Vlo vth_lo 0 {vth_lo}
Vo5 open5 0 PWL(0 0 {t_open} 0 {t_open+1n} {vdd})
Vvin vin 0 PWL(0 {vin0} {t_arm} {vin0} {t_stop} {vin0-(t_stop-t_arm)*slope_vn/coupling})

* V_P to vth_hi at arming, to vth_lo 0.8 us after the first trip
Vsh sel_hi 0 PWL(0 0 {t_arm} 0 {t_arm+1n} {vdd} {t_swap} {vdd} {t_swap+1n} 0)
Vsl sel_lo 0 PWL(0 0 {t_swap} 0 {t_swap+1n} {vdd})

Xdut vin vcmp vth_hi vth_lo sel_hi sel_lo open5 ibias out vdd vss comparator

.control
tran 1n 12u 0 5n

* V_N and V_P against their levels at the end of auto-zero
meas tran vn_az find v(xdut.vn) at=2.99u
meas tran vp_az find v(xdut.vp) at=2.99u
let dv = (v(xdut.vn) - vn_az) - (v(xdut.vp) - vp_az)

* first trip at vth_hi
meas tran t_cross_hi when dv=0 fall=1 from=3.3u
meas tran t_out_hi when v(out)={vdd/2} rise=1 from=4.2u
meas tran dv_hi find dv at=t_out_hi

* out falls once V_P has moved to vth_lo, then the second trip
meas tran t_low when v(out)={vdd/2} fall=1 from=5.2u
meas tran t_cross_lo when dv=0 fall=1 from=5.3u
meas tran t_out_lo when v(out)={vdd/2} rise=1 from=5.3u
meas tran dv_lo find dv at=t_out_lo

let delay_ns = 1e9 * (t_out_hi - t_cross_hi)
let delay_lo_ns = 1e9 * (t_out_lo - t_cross_lo)
let recovery_ns = 1e9 * (t_low - 5.2e-6)
let trip_hi_mv = 1000 * dv_hi
let trip_lo_mv = 1000 * dv_lo
let window_error_mv = trip_lo_mv - trip_hi_mv
print delay_ns delay_lo_ns recovery_ns trip_hi_mv trip_lo_mv window_error_mv
.endc
.end
