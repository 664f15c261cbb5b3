mospair: drain-current imbalance of each extracted HV MOS pair, half A fed as a diode and half B held at its V_DS

* 10 uA a half, 5 uA a unit of w = 2 um, l = 1 um, a little above the mirror's bias.
.param ihalf = 10u

Vdd vdd 0 {vdd}

* SG13_HV_NMOS, ABBA
Xn dn_a g_n 0 dn_b g_n 0 0 pair_hvn_abba
In vdd feed_n {ihalf}
Vna feed_n dn_a 0
Rna dn_a g_n 1
Vnb hold_n dn_b 0
Enb hold_n 0 dn_a 0 1

* SG13_HV_PMOS, ABAB
Xp dp_a g_p vdd dp_b g_p vdd vdd pair_hvp_abab
Ip feed_p 0 {ihalf}
Vpa dp_a feed_p 0
Rpa dp_a g_p 1
Vpb dp_b hold_p 0
Epb hold_p 0 dp_a 0 1

.control
op
let pair_hvn_err = 100 * (i(vnb) / i(vna) - 1)
let pair_hvp_err = 100 * (i(vpb) / i(vpa) - 1)
let vgs_n = v(g_n)
let vsg_p = v(vdd) - v(g_p)
print pair_hvn_err pair_hvp_err vgs_n vsg_p
.endc
.end
