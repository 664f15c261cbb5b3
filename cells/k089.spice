* an sg13_hv_nmos pair and four separate rppd units, vss joined by a Metal4 trunk, in one ptap ring
.subckt k089 d_a g_a d_b g_b s_a s_b vss b_r1_p b_r2_p b_r3_p b_r4_p b_r1_n b_r2_n b_r3_n b_r4_n
XM1 d_a g_a s_a vss sg13_hv_nmos w=5u l=0.5u ng=2 m=2
XM2 d_b g_b s_b vss sg13_hv_nmos w=5u l=0.5u ng=2 m=2
XM3 vss vss vss vss sg13_hv_nmos w=5u l=0.5u ng=2 m=2
XR1 b_r1_p b_r1_n vss rppd w=0.5u l=1u b=0 m=1
XR2 b_r2_p b_r2_n vss rppd w=0.5u l=1u b=0 m=1
XR3 b_r3_p b_r3_n vss rppd w=0.5u l=1u b=0 m=1
XR4 b_r4_p b_r4_n vss rppd w=0.5u l=1u b=0 m=1
XR5 vss vss vss rppd w=0.5u l=1u b=0 m=2
.ends k089
