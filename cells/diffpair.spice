* npn13G2 differential pair on an sg13_hv_nmos mirror tail, the composed example of the primitives page
.subckt diffpair out_p out_n in_p in_n ibias vss
XM1 ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=2 m=1
XM2 tail ibias vss vss sg13_hv_nmos w=4u l=1u ng=2 m=2
XM3 vss vss vss vss sg13_hv_nmos w=4u l=1u ng=2 m=2
XQ1 out_p in_p tail vss npn13G2 Nx=2 m=2
XQ2 out_n in_n tail vss npn13G2 Nx=2 m=2
XQ3 vss vss vss vss npn13G2 Nx=2 m=2
.ends diffpair
