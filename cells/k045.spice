* a ringed npn13G2 pair turned a quarter, with an sg13_hv_nmos pair beside it, vss joined by a Metal4 trunk
.subckt k045 c_a c_b b_a b_b e_a e_b vss b_d_a b_g_a b_d_b b_g_b b_s_a b_s_b
XQ1 c_a b_a e_a vss npn13G2 Nx=1 m=2
XQ2 c_b b_b e_b vss npn13G2 Nx=1 m=2
XM1 b_d_a b_g_a b_s_a vss sg13_hv_nmos w=2u l=0.5u ng=4 m=2
XM2 b_d_b b_g_b b_s_b vss sg13_hv_nmos w=2u l=0.5u ng=4 m=2
.ends k045
