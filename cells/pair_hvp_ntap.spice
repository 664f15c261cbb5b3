.subckt pair_hvp_ntap d_a g_a s_a d_b g_b s_b vdd
XMA d_a g_a s_a vdd sg13_hv_pmos w=10u l=2u ng=8 m=2
XMB d_b g_b s_b vdd sg13_hv_pmos w=10u l=2u ng=8 m=2
XMDUM vdd vdd vdd vdd sg13_hv_pmos w=10u l=2u ng=8 m=2
.ends pair_hvp_ntap
