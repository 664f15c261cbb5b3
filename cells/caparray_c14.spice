.subckt caparray_c14 top_a top_b bot vss
XCA top_a bot cap_cmim w=5u l=5u m=1
XCB top_b bot cap_cmim w=5u l=5u m=4
XCDUM vss vss cap_cmim w=5u l=5u m=16
.ends caparray_c14
