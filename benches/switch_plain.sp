* Plain switch: residual charge, on-resistance and threshold
* The switched node a holds 45 fF, as the integrator's input does, and b is
* held at vref. ctl rises at 2 ns and the switch opens. A second instance,
* closed, carries 1 uA from a to b for the on-resistance, and a third does the
* same for switch_plain_w4, the integrator's S3. The charge is 45 fF times the
* step on a, in fC.

.param chold=45f vref=0.8 iron=1u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}

* charge
Vctl ctl 0 PULSE(0 {vdd} 2n 100p 100p 1 2)
Chold a 0 {chold}
Xdut a vref ctl vdd vss switch_plain_w1

* on-resistance
Iron 0 a_on {iron}
Xon a_on vref vss vdd vss switch_plain_w1
Iron4 0 a_on4 {iron}
Xon4 a_on4 vref vss vdd vss switch_plain_w4

* threshold of the switch device, biased as it is when closed
Xvt vref vdd vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

.control
tran 2p 30n
meas tran va_before find v(a) at=1.9n
meas tran va_after find v(a) at=30n
meas tran va_on find v(a_on) at=1n
meas tran va_on4 find v(a_on4) at=1n
let charge_fc = 45 * (va_after - va_before)
let ron_ohm = (va_on - 0.8) / 1e-6
let ron_w4_ohm = (va_on4 - 0.8) / 1e-6
let vth_v = @m.xvt.msky130_fd_pr__nfet_01v8[vth]
print charge_fc ron_ohm ron_w4_ohm vth_v
.endc
.end
