ideal multiplier between a 50 Ohm RF source and an ideal LO, differential IF out

.param prf = -30
.param vs = {sqrt(8 * 50 * 1m * pow(10, prf / 10))}
.param vlo = 1
.param k = 4
.param vcm = 1.5
.param vdiff = 0.005
.param phase_rf = 40
.param phase_lo = 10

* RF SOURCE
Vrf src 0 sin(0 {vs} 5.8g 0 0 {phase_rf})
Rsource src rf 50
Rterm rf 0 50

* LO
Vlo lo 0 sin(0 {vlo} 5.7g 0 0 {phase_lo})

* MULTIPLIER
Bp if_p 0 v = {vcm} + {vdiff / 2} + {k / 2} * v(rf) * v(lo)
Bn if_n 0 v = {vcm} - {vdiff / 2} - {k / 2} * v(rf) * v(lo)
Rload if_p if_n 1k
Cload if_p if_n 1p

.control
* Newton's default tolerance leaves errors near 1e-3 of the signal that differ from cycle to cycle.
option reltol=1e-6
* The record starts before the window because linearize extrapolates its first point.
tran 2.5p 30n 19.9n 0.5p
linearize v(if_p) v(if_n) v(rf)
set wr_vecnames
set wr_singlescale
wrdata multiplier.txt v(if_p) v(if_n) v(rf)
.endc
.end
