* two nmos mirrors at their keep-out, separate circuits on one vss
.subckt keepout_nn ref_a out_a ref_b out_b vss
XM1 ref_a ref_a vss vss sg13_hv_nmos w=2u l=1u ng=2 m=1
XM2 out_a ref_a vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XMD1 vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XM3 ref_b ref_b vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XM4 out_b ref_b vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XMD2 vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
.ends keepout_nn
