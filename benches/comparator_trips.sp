* Comparator trip after auto-zero at the 1 pA ramp (0.44 mV/us at V_N)

.param vcmp=0.4 vth_hi=0.35 vth_lo=0.1 vin0=0.8 ibias=1u
.param slope_vn=0.44e3 coupling=0.957
.param t_open=3u t_arm=3.2u t_stop=150u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vsupply vdd vdd_cell 0
Ibias vdd ibias {ibias}
Vvcmp vcmp 0 {vcmp}
Vhi vth_hi 0 {vth_hi}
Vlo vth_lo 0 {vth_lo}
Vsl sel_lo 0 0

* auto-zero, then S5 and S6 open, then V_P to vth_hi 0.2 us later
Vo5 open5 0 PWL(0 0 {t_open} 0 {t_open+1n} {vdd})
Vsh sel_hi 0 PWL(0 0 {t_arm} 0 {t_arm+1n} {vdd})

* vin falls from arming on; coupling is C2's share of the capacitance on V_N
Vvin vin 0 PWL(0 {vin0} {t_arm} {vin0} {t_stop} {vin0-(t_stop-t_arm)*slope_vn/coupling})

Xdut vin vcmp vth_hi vth_lo sel_hi sel_lo open5 ibias out vdd_cell vss comparator

* Start the operating point near the auto-zero levels. Without it one
* mismatch sample at tt left ngspice's gmin stepping, which then failed.
.nodeset v(xdut.vn)=0.4 v(xdut.vp)=0.4 v(xdut.stage2)=0.4 v(xdut.stage1)=0.55 v(xdut.diode)=0.55

.control
tran 2n 150u 0 20n

* V_N keeps the offset that auto-zero stored, so V_N and V_P are both taken
* against their levels at the end of auto-zero.
meas tran vn_az find v(xdut.vn) at=2.99u
meas tran vp_az find v(xdut.vp) at=2.99u
let dv = (v(xdut.vn) - vn_az) - (v(xdut.vp) - vp_az)

* A right trip leaves out low from 1 us after arming while V_N is more than
* 5 mV above V_P, and has out high once V_N is more than 5 mV below V_P.
* A comparator stuck high, stuck low, one that trips far from V_P or one that
* falls back after its trip reads 0.
let high = v(out) gt 0.5 * v(vdd)
let after = time gt 4.2e-6
let early = vecmax(high * after * (dv gt 5e-3))
let late = vecmax((1 - high) * after * (dv lt -5e-3))
let reached = vecmin(dv) lt -5e-3
let trips = (1 - early) * (1 - late) * reached
print trips

* trip point, delay from V_N crossing V_P to out at half the supply; a
* comparator that does not trip has neither
if trips > 0.5
  meas tran t_cross when dv=0 fall=1 from=4.2u
  meas tran t_out when v(out)={vdd/2} rise=1 from=4.2u
  meas tran dv_trip find dv at=t_out
  let offset_mv = 1000 * dv_trip
  let delay_us = 1e6 * (t_out - t_cross)
  print offset_mv delay_us
end

* step on V_N when S5 and S6 open, before V_P moves
meas tran vn_open find v(xdut.vn) at=3.15u
let step_mv = 1000 * (vn_open - vn_az)
print step_mv

* slope of V_N and C2 against the rest of the capacitance on V_N
meas tran vn_early find v(xdut.vn) at=20u
meas tran vn_late find v(xdut.vn) at=60u
meas tran vin_early find v(vin) at=20u
meas tran vin_late find v(vin) at=60u
let vn_slope_mv_us = 1000 * (vn_early - vn_late) / 40
let share = (vn_early - vn_late) / (vin_early - vin_late)
let c2_ratio = share / (1 - share)
print vn_slope_mv_us c2_ratio

* supply current, the bias input left out
meas tran idd_az avg i(Vsupply) from=1u to=3u
meas tran idd_cmp avg i(Vsupply) from=10u to=60u
let idd_az_ua = 1e6 * idd_az
let idd_cmp_ua = 1e6 * idd_cmp
let idd_ua = max(idd_az_ua, idd_cmp_ua)
print idd_az_ua idd_cmp_ua idd_ua
.endc
.end
