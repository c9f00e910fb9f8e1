* Compensated switch: leakage into the switched node
* The switch is open (ctl high) with b at vref, as S1 is while the channel
* integrates. Node a is held 5 mV above vref in one instance and 5 mV below it
* in the other, about two sigma of the input pair's offset. Each figure is the
* current that its source drives into a, in fA.

.param vref=0.8 offset=5m

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Vctl ctl 0 {vdd}

* a above vref
Vplus a_plus 0 {vref+offset}
Xplus a_plus vref ctl vdd vss vref vdd switch_compensated_w1

* a below vref
Vminus a_minus 0 {vref-offset}
Xminus a_minus vref ctl vdd vss vref vdd switch_compensated_w1

.control
op
let leak_plus_fa = -i(Vplus) * 1e15
let leak_minus_fa = -i(Vminus) * 1e15
print leak_plus_fa leak_minus_fa
.endc
.end
