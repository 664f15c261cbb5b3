mixop: mixer operating point with the LO balanced, then with the quad steered to one side by the LO's peak

.param rg = 250
.param rf = 1k
.param vocm = 1.65
* the LO's peak at each base, 0 dBm available into a matched 100 Ohm
.param vsteer = {sqrt(8 * 100 * 1e-3) / 4}
.param steer = 0

Xdut out_p out_n rf_in lo_p lo_n ibias lob_p lob_n vdd 0 mixer

Vsup vdd 0 {vdd}

* BIAS
* the bias cell has its own supply, so that the mixer's current is read alone
XB ibias lob idp1 idp2 idn1 idn2 vddb 0 bias
Vsupb vddb 0 {vdd}
Vdp1 idp1 0 {vdd / 2}
Vdp2 idp2 0 {vdd / 2}
Vdn1 idn1 0 {vdd / 2}
Vdn2 idn2 0 {vdd / 2}
Vsteer_p lob_p lob {steer * vsteer}
Vsteer_n lob lob_n {steer * vsteer}

Vfb_p out_p fb_p 0
Rg_p fb_p in_p {rg}
Rg_n out_n in_n {rg}
Rf_p in_p ocm {rf}
Rf_n in_n ocm {rf}
Cin_p in_p 0 1
Cin_n in_n 0 1
Vocm ocm 0 {vocm}

Rrf rf_in 0 50
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

.control
* The RF pair's figures are read from XQ1 of the schematic, which extraction splits into its units
op
let out_v = v(out_p)
let feedback_ma = i(vfb_p) * 1e3
let ibias_v = v(ibias)
let side_ma = @q.xdut.xg.xq1.qnpn13g2[ic] * 1e3
let drop_rl_v = v(vdd) - v(out_p)
let vce_quad_v = v(out_p) - v(xdut.xg.x_p)
let vce_rf_v = v(xdut.xg.x_p) - v(xdut.em_p)
let drop_re_v = v(xdut.em_p) - v(xdut.tail)
let tail_v = v(xdut.tail)
let base_rf_ua = @q.xdut.xg.xq1.qnpn13g2[ib] * 1e6
let gm_rf_ms = @q.xdut.xg.xq1.qnpn13g2[gm] * 1e3
let idd_ma = -i(vsup) * 1e3
print out_v feedback_ma ibias_v side_ma drop_rl_v vce_quad_v vce_rf_v drop_re_v tail_v base_rf_ua gm_rf_ms idd_ma
alterparam steer = 1
reset
op
let steered_vce_quad_v = v(out_p) - v(xdut.xg.x_p)
let steered_vce_rf_v = v(xdut.xg.x_p) - v(xdut.em_p)
let steered_lob_ua = -i(vsteer_p) * 1e6
print steered_vce_quad_v steered_vce_rf_v steered_lob_ua
.endc
.end
