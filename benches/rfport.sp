rfport: RF input reflection at 5.8 GHz in 50 Ohm, the LO held static with the quad steered to one side

.param rg = 250
.param rf = 1k
.param vocm = 1.65
* the LO's peak at each base, 0 dBm available into a matched 100 Ohm
.param vsteer = {sqrt(8 * 100 * 1e-3) / 4}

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
Vsteer_p lob_p lob {vsteer}
Vsteer_n lob lob_n {vsteer}

Rg_p out_p in_p {rg}
Rg_n out_n in_n {rg}
Rf_p in_p ocm {rf}
Rf_n in_n ocm {rf}
Cin_p in_p 0 1
Cin_n in_n 0 1
Vocm ocm 0 {vocm}

* A source of 1 V behind 50 Ohm reflects 2 v(rf_in) - 1
Vrf rf_s 0 dc 0 ac 1
Rrf rf_s rf_in 50
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

.control
ac lin 3 5.7g 5.9g
let gamma = 2 * v(rf_in) - 1
let gamma_db = db(gamma)
meas ac s11_db find gamma_db at=5.8g
.endc
.end
