.subckt pair_nx1_abab c_a b_a e_a c_b b_b e_b vss
XQA c_a b_a e_a vss npn13G2 Nx=1 m=2
XQB c_b b_b e_b vss npn13G2 Nx=1 m=2
XQDUM vss vss vss vss npn13G2 Nx=1 m=2
.ends pair_nx1_abab
