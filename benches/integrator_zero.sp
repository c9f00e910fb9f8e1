* Integrator equivalent input current at zero input, at two settings of gmin

.param vref=0.8 iin_pa=0 ibias=1u cload=1.1p
.param t_release=10u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Cload out 0 {cload}

* input current drawn out of iin, 0 or 1 pA
Iin iin vss {iin_pa*1p}

* release: S1 opens, S3 opens 0.5 us later, S2 closes 0.5 us after that
Vopen1 open1 0 PWL(0 0 {t_release} 0 {t_release+1n} {vdd})
Vopen3 open3 0 PWL(0 0 {t_release+0.5u} 0 {t_release+0.5u+1n} {vdd})
Vclose2 close2 0 PWL(0 0 {t_release+1u} 0 {t_release+1u+1n} {vdd})

Xdut iin vref out ibias open1 open3 close2 vdd vss vdd integrator

.control
* slopes at the configured gmin, at 0 and at 1 pA
tran 100n 1020u 0 1u
meas tran zero_first_g15 avg v(out) from=20u to=30u
meas tran zero_last_g15 avg v(out) from=1010u to=1020u
let s0_g15 = (zero_last_g15 - zero_first_g15) / 990e-6
set s0_g15 = $&s0_g15
alterparam iin_pa=1
reset
tran 100n 1020u 0 1u
meas tran one_first_g15 avg v(out) from=20u to=30u
meas tran one_last_g15 avg v(out) from=1010u to=1020u
let s1_g15 = (one_last_g15 - one_first_g15) / 990e-6
set s1_g15 = $&s1_g15

* the same at gmin 1e-16
option gmin=1e-16
tran 100n 1020u 0 1u
meas tran one_first_g16 avg v(out) from=20u to=30u
meas tran one_last_g16 avg v(out) from=1010u to=1020u
let s1_g16 = (one_last_g16 - one_first_g16) / 990e-6
set s1_g16 = $&s1_g16
alterparam iin_pa=0
reset
option gmin=1e-16
tran 100n 1020u 0 1u
meas tran zero_first_g16 avg v(out) from=20u to=30u
meas tran zero_last_g16 avg v(out) from=1010u to=1020u
let s0_g16 = (zero_last_g16 - zero_first_g16) / 990e-6
set s0_g16 = $&s0_g16

* slopes in V/s; ieq = 1 pA s0 / (s1 - s0), in fA
let ieq_fa_g15 = 1000 * $s0_g15 / ($s1_g15 - $s0_g15)
let ieq_fa_g16 = 1000 * $s0_g16 / ($s1_g16 - $s0_g16)
let ieq_gmin_fa = ieq_fa_g16 - ieq_fa_g15
echo s0_g15 = $s0_g15
echo s1_g15 = $s1_g15
echo s0_g16 = $s0_g16
echo s1_g16 = $s1_g16
print ieq_fa_g15 ieq_fa_g16 ieq_gmin_fa
.endc
.end
