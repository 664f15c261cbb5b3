* nmos 1:2 sink feeding a pmos 1:1 source at their keep-out
.subckt keepout_np ibias out vss vdd
XMN1 ibias ibias vss vss sg13_hv_nmos w=2u l=1u ng=2 m=1
XMN2 mid ibias vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XMND vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2
XMP1 mid mid vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=2
XMP2 out mid vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=2
XMPD vdd vdd vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=2
.ends keepout_np
