* Compensated switch: residual charge, gate order and on-resistance
* The switched node a holds 45 fF, as the integrator's input does, and b is
* held at vref. ctl rises at 2 ns and the switch opens. A second instance,
* closed, carries 1 uA from a to b for the on-resistance. The charge is
* 45 fF times the step on a, in fC.

.param chold=45f vref=0.8 iron=1u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Vhalf half 0 {vdd/2}

* charge
Vctl ctl 0 PULSE(0 {vdd} 2n 100p 100p 1 2)
Chold a 0 {chold}
Xdut a vref ctl vdd vss vref vdd switch_compensated_w1

* on-resistance
Iron 0 a_on {iron}
Xon a_on vref vss vdd vss vref vdd switch_compensated_w1

.control
tran 2p 30n
meas tran va_before find v(a) at=1.9n
meas tran va_after find v(a) at=30n
meas tran t_gs_fall when v(xdut.gs)=v(half) fall=1
meas tran t_gd_rise when v(xdut.gd)=v(half) rise=1
meas tran va_on find v(a_on) at=1n
let charge_fc = 45 * (va_after - va_before)
let gd_lead_ps = (t_gd_rise - t_gs_fall) * 1e12
let ron_ohm = (va_on - 0.8) / 1e-6
print charge_fc gd_lead_ps ron_ohm
.endc
.end
