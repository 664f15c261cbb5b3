* two nmos 1:1 mirrors whose ptap rings share one side
.subckt mirrors_abut ref_a out_a ref_b out_b vss
XMA1 ref_a ref_a vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XMA2 out_a ref_a vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XMB1 ref_b ref_b vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XMB2 out_b ref_b vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XMDUM vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=4
.ends mirrors_abut
