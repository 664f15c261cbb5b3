* two pmos mirrors at their keep-out, n-wells on vdd and on vnw
.subckt keepout_pp ref_a out_a ref_b out_b vdd vnw
XMA1 ref_a ref_a vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=2
XMA2 out_a ref_a vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=2
XMAD vdd vdd vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=2
XMB1 ref_b ref_b vdd vnw sg13_hv_pmos w=2u l=1u ng=2 m=1
XMB2 out_b ref_b vdd vnw sg13_hv_pmos w=2u l=1u ng=2 m=2
XMBD vdd vdd vdd vnw sg13_hv_pmos w=2u l=1u ng=2 m=2
.ends keepout_pp
