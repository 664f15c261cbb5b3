mirror: current-ratio error of each test mirror with its outputs held at the reference's own V_DS

* About 2 uA per nmos unit and 0.5 uA per pmos unit put both in moderate inversion (gm/Id near 12 /V at typ).
.param iunit_n = 2u
.param iunit_p = 0.5u

Vdd vdd 0 {vdd}

* NMOS 1:4 ON ONE ROW
Xn14 ref_n out_n 0 mirror_n14
Irn vdd feed_n {iunit_n}
Vrn feed_n ref_n 0
Von hold_n out_n 0
Eon hold_n 0 ref_n 0 1

* PMOS 1:3 ON TWO ROWS, DRAWN AS 2:6
Xp2d ref_p out_p vdd mirror_p2d
Irp feed_p 0 {2 * iunit_p}
Vrp ref_p feed_p 0
Vop out_p hold_p 0
Eop hold_p 0 ref_p 0 1

.control
op
let mirror_n14_err = 100 * (i(von) / (4 * i(vrn)) - 1)
let mirror_p2d_err = 100 * (i(vop) / (3 * i(vrp)) - 1)
let iout_n_ua = i(von) / 1u
let iout_p_ua = i(vop) / 1u
let vref_n = v(ref_n)
let vsg_p = v(vdd) - v(ref_p)
print mirror_n14_err mirror_p2d_err iout_n_ua iout_p_ua vref_n vsg_p
.endc
.end
