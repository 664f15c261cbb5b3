.subckt pair_hvn_abba d_a g_a s_a d_b g_b s_b vss
XMA d_a g_a s_a vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XMB d_b g_b s_b vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XMDUM vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
.ends pair_hvn_abba
