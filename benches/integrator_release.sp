* Integrator release step and the charge it leaves at iin

.include $ROOT/design/sizing.spice
.param vref=0.8 ibias=1u cload=1.1p
.param t_release=10u
.csparam cint_ff={cint_ff}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Cload out 0 {cload}

* release: S1 opens, S3 opens 0.5 us later, S2 closes 0.5 us after that
Vopen1 open1 0 PWL(0 0 {t_release} 0 {t_release+1n} {vdd})
Vopen3 open3 0 PWL(0 0 {t_release+0.5u} 0 {t_release+0.5u+1n} {vdd})
Vclose2 close2 0 PWL(0 0 {t_release+1u} 0 {t_release+1u+1n} {vdd})

Xdut iin vref out ibias open1 open3 close2 vdd vss vdd integrator

.control
tran 1n 20u 0 5n

* output in reset and 7 us after S2 closes
meas tran out_reset avg v(out) from=8u to=10u
meas tran out_released avg v(out) from=18u to=20u
let release_step_mv = 1000 * (out_released - out_reset)

* the loop holds iin, so charge left on iin appears on C_INT with the opposite sign
let release_charge_fc = -cint_ff * (out_released - out_reset)
print release_step_mv release_charge_fc
.endc
.end
