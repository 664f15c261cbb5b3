* two nmos 1:2 mirrors at their keep-out, one above the other
.subckt mirrors_two ref_up out_up ref_down out_down vss
XMU1 ref_up ref_up vss vss sg13_hv_nmos w=2u l=1u ng=2 m=1
XMU2 out_up ref_up vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XMD1 ref_down ref_down vss vss sg13_hv_nmos w=2u l=1u ng=2 m=1
XMD2 out_down ref_down vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XMDUM vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=4
.ends mirrors_two
