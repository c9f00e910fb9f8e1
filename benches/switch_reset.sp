* Reset switch: residual charge, gate order, node X and leakage
* Node a holds 45 fF, as the integrator's input does, and b is node X. In the
* reset state every control is 0: S1 is closed, S2 open, and S3
* (switch_plain_w4) holds X at vref, which stands for the OTA output. ctl
* rises at 2 ns (S1 opens), open3 at 10 ns (S3 opens) and close at 12 ns (S2
* ties X to vref). The charge is 45 fF times the step on a over the whole
* sequence, in fC. A second instance has b on vref itself, as in the bench of
* switch_compensated_w1. Two more hold S1 open and S2 closed with a 5 mV above
* and below vref, and the leakage is the current that each source drives into
* a, in fA.

.param chold=45f vref=0.8 offset=5m

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Vhalf half 0 {vdd/2}

* reset sequence with S3
Vctl ctl 0 PULSE(0 {vdd} 2n 100p 100p 1 2)
Vopen3 open3 0 PULSE(0 {vdd} 10n 100p 100p 1 2)
Vclose close 0 PULSE(0 {vdd} 12n 100p 100p 1 2)
Chold a 0 {chold}
Xdut a x ctl close vdd vss vref vdd switch_reset_w1
Xs3 x vref open3 vdd vss switch_plain_w4

* b held at vref
Cstiff a_stiff 0 {chold}
Xstiff a_stiff vref ctl close vdd vss vref vdd switch_reset_w1

* leakage, a above and below vref
Vplus a_plus 0 {vref+offset}
Xplus a_plus x_plus vdd vdd vdd vss vref vdd switch_reset_w1
Vminus a_minus 0 {vref-offset}
Xminus a_minus x_minus vdd vdd vdd vss vref vdd switch_reset_w1

.control
op
let leak_plus_fa = -i(Vplus) * 1e15
let leak_minus_fa = -i(Vminus) * 1e15
print leak_plus_fa leak_minus_fa

tran 2p 40n
meas tran va_before find v(a) at=1.9n
meas tran va_after find v(a) at=40n
meas tran vstiff_before find v(a_stiff) at=1.9n
meas tran vstiff_after find v(a_stiff) at=40n
meas tran t_gs_fall when v(xdut.gs)=v(half) fall=1
meas tran t_gd_rise when v(xdut.gd)=v(half) rise=1
meas tran x_min_v min v(x) from=10n to=12n
meas tran x_end_v find v(x) at=40n
let charge_fc = 45 * (va_after - va_before)
let charge_stiff_fc = 45 * (vstiff_after - vstiff_before)
let gd_lead_ps = (t_gd_rise - t_gs_fall) * 1e12
print charge_fc charge_stiff_fc gd_lead_ps x_min_v x_end_v
.endc
.end
