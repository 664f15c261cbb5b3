.subckt resarray_r14 ra_p ra_n rb_p rb_n vss
XRA ra_p ra_n vss rppd w=1u l=2u b=0 m=1
XRB1 rb_p rb_1 vss rppd w=1u l=2u b=0 m=1
XRB2 rb_1 rb_2 vss rppd w=1u l=2u b=0 m=1
XRB3 rb_2 rb_3 vss rppd w=1u l=2u b=0 m=1
XRB4 rb_3 rb_n vss rppd w=1u l=2u b=0 m=1
XRDUM vss vss vss rppd w=1u l=2u b=0 m=2
.ends resarray_r14
