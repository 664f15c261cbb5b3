* nmos cascode current mirror, 1:1, both tiers with their bodies on vss
.subckt cascode_nn ref out vss
XM1 a a vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XM2 b a vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XM3 ref ref a vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XM4 out ref b vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XMD vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=4
.ends cascode_nn
