tanh stage behind a matched 50 Ohm RF source, six input powers side by side

.param gain = 4
.param knee = 0.1
.param p1 = -25
.param p2 = -21
.param p3 = -17
.param p4 = -13
.param p5 = -9
.param p6 = -5

.subckt stage out power=-30
Vrf src 0 sin(0 {sqrt(8 * 50 * 1m * pow(10, power / 10))} 5.8g)
Rsource src in 50
Rterm in 0 50
Blimit out 0 v = {gain * knee} * tanh(v(in) / {knee})
.ends

X1 out1 stage power={p1}
X2 out2 stage power={p2}
X3 out3 stage power={p3}
X4 out4 stage power={p4}
X5 out5 stage power={p5}
X6 out6 stage power={p6}

.control
* Newton's default tolerance leaves errors near 1e-3 of the signal that differ from cycle to cycle.
option reltol=1e-6
* The record starts before the window because linearize extrapolates its first point.
tran 2.5p 30n 19.9n 0.5p
linearize v(out1) v(out2) v(out3) v(out4) v(out5) v(out6)
set wr_vecnames
set wr_singlescale
wrdata tanh.txt v(out1) v(out2) v(out3) v(out4) v(out5) v(out6)
.endc
.end
