biasop: the bias cell's inner currents at the operating point, driving the mixer

* The device currents are read by instance name, so this bench runs on the schematic only.
.param rg = 250
.param rf = 1k
.param vocm = 1.65

XB ibias lob idp1 idp2 idn1 idn2 vddb 0 bias
Xdut out_p out_n rf_in lo_p lo_n ibias lob lob vdd 0 mixer

Vsupb vddb 0 {vdd}
Vsup vdd 0 {vdd}
Vdp1 idp1 0 {vdd / 2}
Vdp2 idp2 0 {vdd / 2}
Vdn1 idn1 0 {vdd / 2}
Vdn2 idn2 0 {vdd / 2}

Rg_p out_p in_p {rg}
Rg_n out_n in_n {rg}
Rf_p in_p ocm {rf}
Rf_n in_n ocm {rf}
Vocm ocm 0 {vocm}
Rrf rf_in 0 50
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

.control
op
let ptat_ua = 8 * @q.xb.xq2a.qnpn13g2[ic] * 1e6
let q1_ua = 2 * @q.xb.xq1a.qnpn13g2[ic] * 1e6
let vbe_r2_ua = @n.xb.xmn3.nsg13_hv_nmos[ids] * 1e6
let sum_ua = @n.xb.xmps.nsg13_hv_pmos[ids] * 1e6
let na_v = v(xb.na)
let nc_v = v(xb.nc)
let startup_ua = @n.xb.xms3.nsg13_hv_pmos[ids] * 1e6
let startup_leak_pa = @n.xb.xms1.nsg13_hv_nmos[ids] * 1e12
print ptat_ua q1_ua vbe_r2_ua sum_ua na_v nc_v startup_ua startup_leak_pa
.endc
.end
