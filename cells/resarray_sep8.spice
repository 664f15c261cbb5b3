.subckt resarray_sep8 r1_p r1_n r2_p r2_n r3_p r3_n r4_p r4_n r5_p r5_n r6_p r6_n r7_p r7_n r8_p r8_n vss
XR1 r1_p r1_n vss rppd w=1u l=2u b=0 m=1
XR2 r2_p r2_n vss rppd w=1u l=2u b=0 m=1
XR3 r3_p r3_n vss rppd w=1u l=2u b=0 m=1
XR4 r4_p r4_n vss rppd w=1u l=2u b=0 m=1
XR5 r5_p r5_n vss rppd w=1u l=2u b=0 m=1
XR6 r6_p r6_n vss rppd w=1u l=2u b=0 m=1
XR7 r7_p r7_n vss rppd w=1u l=2u b=0 m=1
XR8 r8_p r8_n vss rppd w=1u l=2u b=0 m=1
XRDUM vss vss vss rppd w=1u l=2u b=0 m=2
.ends resarray_sep8
