.subckt mirror_p2d ref out vdd
XMREF ref ref vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=2
XMOUT out ref vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=6
XMDUM vdd vdd vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=4
.ends mirror_p2d
