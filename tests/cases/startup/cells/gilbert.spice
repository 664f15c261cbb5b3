.subckt gilbert out_p out_n lo_p lo_n rf_p rf_n em_p em_n vss

* RF PAIR
XQ1 x_p rf_p em_p vss npn13G2 Nx=2 m=2
XQ2 x_n rf_n em_n vss npn13G2 Nx=2 m=2

* SWITCHING QUAD
* one Nx=2 unit a device, so that the on device's two emitters sit inside the fT band
XQ3 out_p lo_p x_p vss npn13G2 Nx=2 m=1
XQ4 out_n lo_n x_p vss npn13G2 Nx=2 m=1
XQ5 out_p lo_n x_n vss npn13G2 Nx=2 m=1
XQ6 out_n lo_p x_n vss npn13G2 Nx=2 m=1

* DUMMIES
XQDUM vss vss vss vss npn13G2 Nx=2 m=6

.ends gilbert
