.subckt caparray_c11_ptap top_a top_b bot vss
XCA top_a bot cap_cmim w=2u l=2u m=2
XCB top_b bot cap_cmim w=2u l=2u m=2
XCDUM vss vss cap_cmim w=2u l=2u m=14
.ends caparray_c11_ptap
