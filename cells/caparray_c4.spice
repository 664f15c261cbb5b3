.subckt caparray_c4 top bot vss
XC top bot cap_cmim w=5u l=5u m=4
XCDUM vss vss cap_cmim w=5u l=5u m=12
.ends caparray_c4
