.subckt pair_nx8_ab c_a b_a e_a c_b b_b e_b vss
XQA c_a b_a e_a vss npn13G2 Nx=8 m=1
XQB c_b b_b e_b vss npn13G2 Nx=8 m=1
XQDUM vss vss vss vss npn13G2 Nx=8 m=4
.ends pair_nx8_ab
