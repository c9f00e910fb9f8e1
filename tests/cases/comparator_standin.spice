* Stand-in for the comparator with a known trip: C2 and the rest of the
* capacitance on vn as a divider, an ideal V_P multiplexer, and out switching
* standin_delay after vn crosses vp - standin_offset, with a hysteresis of
* standin_hyst. standin_shift adds to the offset once S5 opens. standin_stuck = 1
* holds out high, -1 holds it low.
.subckt comparator vin vcmp vth_hi vth_lo sel_hi sel_lo open5 ibias out vdd vss
C2 vin vn 0.5p
Cp vn vss {0.5p / standin_ratio}
Rhold vn vhold 1e15
Vhold vhold vss 0.4
Rbias ibias vss 100k
Rsupply vdd vss 360k
Bvp vp vss V = v(sel_hi) > 0.9 ? v(vth_hi) : (v(sel_lo) > 0.9 ? v(vth_lo) : v(vcmp))
Bdiff diff vss V = 2 * (v(vp) - v(vn) - standin_offset - (v(open5) > 0.9 ? standin_shift : 0))
Rsource diff line 50
Tdelay line vss late vss Z0=50 TD={standin_delay}
Rload late vss 50
Rfilter out held 1k
Cfilter held vss 1f
Bout out vss V = standin_stuck > 0.5 ? v(vdd) : (standin_stuck < -0.5 ? 0 : v(vdd) / 2 * (1 + tanh(2e4 * (v(late) + standin_hyst * (v(held) / v(vdd) - 0.5)))))
.ends comparator
