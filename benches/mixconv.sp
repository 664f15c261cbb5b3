mixconv: mixer conversion gain, RF -30 dBm and LO 0 dBm available, 20 ns of settling and one 10 ns window

* DRIVER INPUT
* rg, rf and vocm are the driver's input network and its input common mode, which set the mixer's
* output level in the tile
.param rg = 250
.param rf = 1k
.param vocm = 1.65

* SOURCES
.param prf = -30
.param plo = 0
.param frf = 5.8g
.param flo = 5.7g
.param vsrf = {sqrt(8 * 50 * 1e-3 * pwr(10, prf / 10))}
.param vslo = {sqrt(8 * 100 * 1e-3 * pwr(10, plo / 10))}

Xdut out_p out_n rf_in lo_p lo_n ibias lob lob vdd 0 mixer

Vsup sup 0 {vdd}
Vidd sup vdd 0

* BIAS
* the bias cell has its own supply, so that the mixer's current is read alone
XB ibias lob idp1 idp2 idn1 idn2 vddb 0 bias
Vsupb vddb 0 {vdd}
Vdp1 idp1 0 {vdd / 2}
Vdp2 idp2 0 {vdd / 2}
Vdn1 idn1 0 {vdd / 2}
Vdn2 idn2 0 {vdd / 2}

* DRIVER INPUT NETWORK
Rg_p out_p in_p {rg}
Rg_n out_n in_n {rg}
Rf_p in_p ocm {rf}
Rf_n in_n ocm {rf}
Cin_p in_p 0 1
Cin_n in_n 0 1
Vocm ocm 0 {vocm}

Vrf rf_s 0 dc 0 sin(0 {vsrf} {frf})
Rrf rf_s rf_in 50
Vlo_p lo_sp 0 dc 0 sin(0 {vslo / 2} {flo})
Vlo_n lo_sn 0 dc 0 sin(0 {-vslo / 2} {flo})
Rlo_p lo_sp lo_p 50
Rlo_n lo_sn lo_n 50

.control
tran 2p 30n 20n
linearize
set wr_vecnames
set wr_singlescale
wrdata mixconv.txt v(out_p) v(out_n) i(vidd) v(vdd) v(ibias) v(lob) v(xdut.qb_p) v(xdut.qb_n) v(xdut.rf_p) v(xdut.rf_n) v(xdut.em_p) v(xdut.em_n) v(xdut.xg.x_p) v(xdut.xg.x_n) v(xdut.rb) v(xdut.er) v(xdut.ch) v(xdut.cr) v(xdut.tail)
.endc
.end
