.subckt mirror_p142_ntap ref out1 out2 vdd
XMREF ref ref vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=2
XMOUT1 out1 ref vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=8
XMOUT2 out2 ref vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=4
XMDUM vdd vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=10
.ends mirror_p142_ntap
