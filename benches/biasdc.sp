biasdc: the bias cell's output currents and voltages and its supply current at the operating point, driving the mixer

* The bias cell drives the mixer's replica and quad bases as in the tile, and the driver's four
* currents end at mid-supply. The bias cell has its own supply source, so that its current is read
* apart from the mixer's.
.param rg = 250
.param rf = 1k
.param vocm = 1.65

XB ibias lob idp1 idp2 idn1 idn2 vddb 0 bias
Xdut out_p out_n rf_in lo_p lo_n ibias_i lob lob vdd 0 mixer

Vsupb vddb 0 {vdd}
Vsup vdd 0 {vdd}
Vib ibias ibias_i 0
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
* currents out of the cell are positive
let ibias_ua = i(vib) * 1e6
let idp1_ua = i(vdp1) * 1e6
let idp2_ua = i(vdp2) * 1e6
let idn1_ua = -i(vdn1) * 1e6
let idn2_ua = -i(vdn2) * 1e6
let lob_v = v(lob)
let ibias_v = v(ibias)
let idd_ua = -i(vsupb) * 1e6
print ibias_ua idp1_ua idp2_ua idn1_ua idn2_ua lob_v ibias_v idd_ua
set wr_vecnames
set wr_singlescale
wrdata biasdc.txt i(vib) i(vdp1) i(vdp2) i(vdn1) i(vdn2) i(vsupb) v(xb.nd) v(xb.pg) v(xb.na) v(xb.nb) v(xb.ne) v(xb.ps) v(xb.nc) v(xb.n4) v(xb.su) v(xb.sm) v(xb.ng) v(ibias) v(idp1) v(idp2) v(idn1) v(idn2) v(xb.y) v(xb.yd) v(xb.lg) v(lob) v(vddb)
.endc
.end
