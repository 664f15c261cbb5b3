HV MOS and rppd through the runner, with HOME empty and PDK naming another kit
* the runner puts the kit's .lib lines here
Vdd vdd 0 3.3
Vg g 0 1.2
Xn d g 0 0 sg13_hv_nmos w=2u l=1u ng=2
Vd vdd d 0
Xr vdd r 0 rppd w=1e-6 l=2e-6
Vr r 0 0
.control
op
let id_ua = i(vd) * 1e6
let r_ohm = 3.3 / i(vr)
print id_ua r_ohm
.endc
.end
