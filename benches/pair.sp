* Common-centroid pair offset
* Each pair is biased from an ideal tail source with its drains held by
* voltage sources; the offset is the differential input at which both drain
* currents are equal.

.param itail=20u vcm_n=0.9 vcm_p=0.7 vdrain_n=1.2 vdrain_p=0.3

Vdd vdd 0 {vdd}
Vss vss 0 0
Vid vid 0 0

* nfet pair
Bga_n ga_n 0 V=vcm_n+v(vid)/2
Bgb_n gb_n 0 V=vcm_n-v(vid)/2
Vda_n da_n 0 {vdrain_n}
Vdb_n db_n 0 {vdrain_n}
It_n s_n vss {itail}
Xn da_n db_n ga_n gb_n s_n vss nfet_pair_w2_l1

* pfet pair
Bga_p ga_p 0 V=vcm_p+v(vid)/2
Bgb_p gb_p 0 V=vcm_p-v(vid)/2
Vda_p da_p 0 {vdrain_p}
Vdb_p db_p 0 {vdrain_p}
It_p vdd s_p {itail}
Xp da_p db_p ga_p gb_p s_p vdd pfet_pair_w2_l1

* pfet pair with its body on the source
Bga_ps ga_ps 0 V=vcm_p+v(vid)/2
Bgb_ps gb_ps 0 V=vcm_p-v(vid)/2
Vda_ps da_ps 0 {vdrain_p}
Vdb_ps db_ps 0 {vdrain_p}
It_ps vdd s_ps {itail}
Xps da_ps db_ps ga_ps gb_ps s_ps pfet_pair_w2_l1_body_s

.control
dc Vid -30m 30m 0.1m
let unbalance_n = i(Vda_n) - i(Vdb_n)
let unbalance_p = i(Vda_p) - i(Vdb_p)
let unbalance_ps = i(Vda_ps) - i(Vdb_ps)
meas dc vos_n find v(vid) when unbalance_n=0
meas dc vos_p find v(vid) when unbalance_p=0
meas dc vos_ps find v(vid) when unbalance_ps=0
let offset_n_mv = vos_n * 1000
let offset_p_mv = vos_p * 1000
let offset_p_body_s_mv = vos_ps * 1000
print offset_n_mv offset_p_mv offset_p_body_s_mv
.endc
.end
