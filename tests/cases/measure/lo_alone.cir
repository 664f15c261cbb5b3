limiting stage on a 5.7 GHz sine, the LO alone at the output

.param vlo = 1
.param drive = 4

Vlo lo 0 sin(0 1 5.7g 0 0 10)
Blimit out 0 v = {vlo} * tanh({drive} * v(lo))
Rload out 0 1k

.control
* Newton's default tolerance leaves errors near 1e-3 V that differ from cycle to cycle.
option reltol=1e-6
* The record starts before the window because linearize extrapolates its first point.
tran 1.25p 30n 19.9n 1.25p
linearize v(out)
set wr_vecnames
set wr_singlescale
wrdata lo_alone.txt v(out)
.endc
.end
