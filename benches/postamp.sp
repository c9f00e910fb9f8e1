* Post-amplifier: auto-zero, S4 step, gain for a 20 mV ramp on vin, supply and reset settling

.param vcm=0.8 ibias=1u cload=0.5p
.param t_open=10u t_ramp=30u ramp=20m t_swing=100u swing=8m t_reset=110u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vsupply vdd vdd_cell 0
Vcm vcm 0 {vcm}
Ibias vdd ibias {ibias}
Cload out 0 {cload}

* integrator output: 20 mV in 2 us, 8 mV more to bring out near 0.3 V, back to vcm at reset
Vin vin 0 PWL(0 {vcm} {t_ramp} {vcm} {t_ramp+2u} {vcm+ramp} {t_swing} {vcm+ramp}
+ {t_swing+1u} {vcm+ramp+swing} {t_reset} {vcm+ramp+swing} {t_reset+0.2u} {vcm})

* S4 opens after 10 us of auto-zero and closes again at the next reset
Vopen4 open4 0 PWL(0 0 {t_open} 0 {t_open+1n} {vdd} {t_reset} {vdd} {t_reset+1n} 0)

Xdut vin vcm out ibias open4 vdd_cell vss postamp

.control
tran 2n 140u 0 5n

* S4 step: the output before S4 opens against the output settled after it
meas tran out_reset avg v(out) from=8u to=10u
meas tran out_open avg v(out) from=27u to=29u
let s4_step_mv = 1000 * (out_open - out_reset)
print s4_step_mv

* closed-loop gain over the 20 mV ramp, settled for 60 us
meas tran out_ramped avg v(out) from=88u to=90u
meas tran vin_open avg v(vin) from=27u to=29u
meas tran vin_ramped avg v(vin) from=88u to=90u
let gain = -(out_ramped - out_open) / (vin_ramped - vin_open)
print gain

* reset from the bottom of the output range back to the follower level
meas tran out_low avg v(out) from=108u to=110u
meas tran out_settled avg v(out) from=136u to=138u
let reset_start_v = out_low
print reset_start_v
let settle_error = abs(v(out) - out_settled)
meas tran settle_time when settle_error=1m cross=last from=110u
let settle_us = 1e6 * (settle_time - 110u)
print settle_us

* supply current, the bias input left out
meas tran idd_reset avg i(Vsupply) from=5u to=10u
meas tran idd_amplifying avg i(Vsupply) from=60u to=90u
let idd_reset_ua = 1e6 * idd_reset
let idd_amplifying_ua = 1e6 * idd_amplifying
let idd_ua = max(idd_reset_ua, idd_amplifying_ua)
print idd_reset_ua idd_amplifying_ua idd_ua
.endc
.end
