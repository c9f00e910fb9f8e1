* Ideal post-amplifier stand-in: a fixed gain, S4 step, settling time constant and supply current
.model standin_hold sw vt=-0.9 vh=0.01 ron=1 roff=1e15
.subckt postamp vin vcm out ibias open4 vdd vss
Rbias ibias vss 100k
Shold vin held vss open4 standin_hold
Cheld held vss 1p
Btarget target vss V = v(vcm) + (v(open4) > 0.9 ? standin_step - standin_gain * (v(vin) - v(held)) : 0)
Rfilter target filtered 1k
Cfilter filtered vss {standin_tau / 1k}
Eout out vss filtered vss 1
Bsupply vdd vss I = v(open4) > 0.9 ? standin_amplifying : standin_reset
.ends postamp
