* Mirror array ratio
* The reference device A is diode-connected at iref; the outputs B and C are
* held at half the supply, where a mirror in the channel works. B has the
* unit count of A and C twice it, so the errors are against 1 and 2. The
* third instance is the nfet mirror drawn in two rows.

.param iref=10u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}

* nfet mirror
Iref_n vdd ref_n {iref}
Vda_n ref_n da_n 0
Vdb_n mid db_n 0
Vdc_n mid dc_n 0
Xn da_n db_n dc_n ref_n vss nfet_mirror_1_1_2

* nfet mirror in two rows
Iref_n2 vdd ref_n2 {iref}
Vda_n2 ref_n2 da_n2 0
Vdb_n2 mid db_n2 0
Vdc_n2 mid dc_n2 0
Xn2 da_n2 db_n2 dc_n2 ref_n2 vss nfet_mirror_1_1_2_rows2

* pfet mirror
Iref_p ref_p 0 {iref}
Vda_p da_p ref_p 0
Vdb_p db_p mid 0
Vdc_p dc_p mid 0
Xp da_p db_p dc_p ref_p vdd pfet_mirror_1_1_2

.control
op
let error_b_n_pct = 100 * (i(Vdb_n) / i(Vda_n) - 1)
let error_c_n_pct = 100 * (i(Vdc_n) / (2 * i(Vda_n)) - 1)
let error_b_n2_pct = 100 * (i(Vdb_n2) / i(Vda_n2) - 1)
let error_c_n2_pct = 100 * (i(Vdc_n2) / (2 * i(Vda_n2)) - 1)
let error_b_p_pct = 100 * (i(Vdb_p) / i(Vda_p) - 1)
let error_c_p_pct = 100 * (i(Vdc_p) / (2 * i(Vda_p)) - 1)
print error_b_n_pct error_c_n_pct error_b_p_pct error_c_p_pct error_b_n2_pct error_c_n2_pct
.endc
.end
