* Integrator settling for a 1 mV step on vref, reset and integrating

.param vref=0.8 step=1m ibias=1u cload=1.1p
.param t_reset_step=5u t_release=26u t_integrating_step=35u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vsupply vdd vdd_cell 0
Ibias vdd ibias {ibias}
Cload out 0 {cload}

* reference with one step in each state
Vref vref 0 PWL(0 {vref} {t_reset_step} {vref} {t_reset_step+1n} {vref+step}
+ {t_integrating_step} {vref+step} {t_integrating_step+1n} {vref+2*step})

* release: S1 opens, S3 opens 0.5 us later, S2 closes 0.5 us after that
Vopen1 open1 0 PWL(0 0 {t_release} 0 {t_release+1n} {vdd})
Vopen3 open3 0 PWL(0 0 {t_release+0.5u} 0 {t_release+0.5u+1n} {vdd})
Vclose2 close2 0 PWL(0 0 {t_release+1u} 0 {t_release+1u+1n} {vdd})

Xdut iin vref out ibias open1 open3 close2 vdd_cell vss vdd_cell integrator

.control
tran 1n 55u 0 2n

* each step against the mean of its last 2 us
meas tran reset_start avg v(out) from=3u to=5u
meas tran reset_peak max v(out) from=5u to=25u
meas tran reset_final avg v(out) from=23u to=25u
meas tran reset_low min v(out) from=23u to=25u
meas tran reset_high max v(out) from=23u to=25u
meas tran integrating_start avg v(out) from=33u to=35u
meas tran integrating_peak max v(out) from=35u to=55u
meas tran integrating_final avg v(out) from=53u to=55u
meas tran integrating_low min v(out) from=53u to=55u
meas tran integrating_high max v(out) from=53u to=55u

* A response still ringing at the end of its window has no final value, so the
* ripple left in the last 2 us counts as overshoot. A step of the wrong sign
* reads negative.
let reset_excess = max(reset_peak - reset_final, reset_high - reset_low)
let integrating_excess = max(integrating_peak - integrating_final, integrating_high - integrating_low)
let overshoot_reset_pct = 100 * reset_excess / (reset_final - reset_start)
let overshoot_integrating_pct = 100 * integrating_excess / (integrating_final - integrating_start)
let overshoot_pct = max(overshoot_reset_pct, overshoot_integrating_pct)
print overshoot_reset_pct overshoot_integrating_pct overshoot_pct

* supply current, the bias input left out
meas tran idd_reset avg i(Vsupply) from=15u to=25u
meas tran idd_integrating avg i(Vsupply) from=45u to=55u
let idd_reset_ua = 1e6 * idd_reset
let idd_integrating_ua = 1e6 * idd_integrating
let idd_ua = max(idd_reset_ua, idd_integrating_ua)
print idd_reset_ua idd_integrating_ua idd_ua
.endc
.end
