* Comparator loop gain in the follower state (auto-zero)

.param vcmp=0.4 vin=0.8 ibias=1u

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Vvcmp vcmp 0 DC {vcmp} AC 1
Vvin vin 0 {vin}
Vhi vth_hi 0 0.35
Vlo vth_lo 0 0.1
Vsh sel_hi 0 0
Vsl sel_lo 0 0
Vo5 open5 0 0

Xdut vin vcmp vth_hi vth_lo sel_hi sel_lo open5 ibias out vdd vss comparator

.control
ac dec 20 1k 1g

* S5 closes the loop from stage2 to V_N, and V_P enters only through the
* pair, so V_N / V_P = T / (1 + T) and T = H / (1 - H).
let h = v(xdut.vn) / v(xdut.vp)
let loop = h / (1 - h)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_phase at=ugf
meas ac gain_1k find loop_db at=1k
let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
let loop_gain_db = gain_1k
print phase_margin_deg ugf_mhz loop_gain_db
.endc
.end
