.subckt ring_double c_a b_a e_a c_b b_b e_b vss vdd
XQA c_a b_a e_a vss npn13G2 Nx=1 m=1
XQB c_b b_b e_b vss npn13G2 Nx=1 m=1
.ends ring_double
