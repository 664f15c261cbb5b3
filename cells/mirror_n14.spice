.subckt mirror_n14 ref out vss
XMREF ref ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=1
XMOUT out ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=4
XMDUM vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
.ends mirror_n14
