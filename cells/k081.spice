* an sg13_hv_nmos pair turned a quarter above an npn13G2 pair part, their vss tied by the ptap ring alone
.subckt k081 d_a g_a d_b g_b s_a s_b vss b_c_a b_c_b b_b_a b_b_b b_e_a b_e_b
XM1 d_a g_a s_a vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XM2 d_b g_b s_b vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XM3 vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XQ1 b_c_a b_b_a b_e_a vss npn13G2 Nx=2 m=2
XQ2 b_c_b b_b_b b_e_b vss npn13G2 Nx=2 m=2
.ends k081
