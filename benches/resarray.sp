resarray: ratio error of the 1:4 rppd array and spread of the eight separate units, the same current forced through each

.param iforce = 10u

Xdut ra_p 0 rb_p 0 0 resarray_r14

Ia 0 ra_p {iforce}
Ib 0 rb_p {iforce}

* EIGHT SEPARATE UNITS
Xsep r1 0 r2 0 r3 0 r4 0 r5 0 r6 0 r7 0 r8 0 0 resarray_sep8
I1 0 r1 {iforce}
I2 0 r2 {iforce}
I3 0 r3 {iforce}
I4 0 r4 {iforce}
I5 0 r5 {iforce}
I6 0 r6 {iforce}
I7 0 r7 {iforce}
I8 0 r8 {iforce}

.control
op
let ra_ohm = v(ra_p) / @ia[dc]
let rb_ohm = v(rb_p) / @ib[dc]
let resarray_r14_err = (rb_ohm / ra_ohm / 4 - 1) * 100
compose units values v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8)
let resarray_sep8_spread = (vecmax(units) - vecmin(units)) / mean(units) * 100
print ra_ohm rb_ohm resarray_r14_err resarray_sep8_spread
.endc
.end
