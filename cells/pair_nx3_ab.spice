.subckt pair_nx3_ab c_a b_a e_a c_b b_b e_b vss
XQA c_a b_a e_a vss npn13G2 Nx=3 m=1
XQB c_b b_b e_b vss npn13G2 Nx=3 m=1
.ends pair_nx3_ab
