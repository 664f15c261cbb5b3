cubic stage a1 x + a3 x^3 on a 10 MHz sine, six amplitudes side by side

.param a1 = 4
.param a3 = 2
.param amp1 = 0.1
.param amp2 = 0.15
.param amp3 = 0.2
.param amp4 = 0.25
.param amp5 = 0.3
.param amp6 = 0.35

.subckt stage out amp=0.1
Vin in 0 sin(0 {amp} 10meg)
Bcubic out 0 v = {a1} * v(in) + {a3} * v(in) * v(in) * v(in)
.ends

X1 out1 stage amp={amp1}
X2 out2 stage amp={amp2}
X3 out3 stage amp={amp3}
X4 out4 stage amp={amp4}
X5 out5 stage amp={amp5}
X6 out6 stage amp={amp6}

.control
* Newton's default tolerance leaves errors near 1e-3 of the signal that differ from cycle to cycle.
option reltol=1e-6
* The record starts before the window because linearize extrapolates its first point.
tran 50p 200n 99n 10p
linearize v(out1) v(out2) v(out3) v(out4) v(out5) v(out6)
set wr_vecnames
set wr_singlescale
wrdata cubic.txt v(out1) v(out2) v(out3) v(out4) v(out5) v(out6)
.endc
.end
