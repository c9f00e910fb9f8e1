* Integrator ramp at 1 pA against I / C_INT

.include $ROOT/design/sizing.spice
.param vref=0.8 iin_pa=1 ibias=1u cload=1.1p
.param t_release=10u
.csparam cint_ff={cint_ff}
.csparam iin_pa={iin_pa}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Cload out 0 {cload}

* input current drawn out of iin, so the output ramps up
Iin iin vss {iin_pa*1p}

* release: S1 opens, S3 opens 0.5 us later, S2 closes 0.5 us after that
Vopen1 open1 0 PWL(0 0 {t_release} 0 {t_release+1n} {vdd})
Vopen3 open3 0 PWL(0 0 {t_release+0.5u} 0 {t_release+0.5u+1n} {vdd})
Vclose2 close2 0 PWL(0 0 {t_release+1u} 0 {t_release+1u+1n} {vdd})

Xdut iin vref out ibias open1 open3 close2 vdd vss vdd integrator

.control
tran 10n 120u 0 100n

* slope between the means of two windows 95 us apart
meas tran ramp_first avg v(out) from=20u to=25u
meas tran ramp_last avg v(out) from=115u to=120u
let slope_mv_ms = (ramp_last - ramp_first) / 95e-6
let ramp_ratio = slope_mv_ms * cint_ff * 1e-15 / (iin_pa * 1e-12)
print slope_mv_ms ramp_ratio
.endc
.end
