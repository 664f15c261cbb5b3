* Ideal multiplier with the mixer's ports, for the mixconv bench. The inner nets that the bench writes
* are held by resistors, so that every column exists.
.param mix_k = 10
.param mix_leak = 0.01
.param mix_offset = -3m
.param mix_vcm = 2.0
.param mix_rsupply = 1k

.subckt mixer out_p out_n rf_in lo_p lo_n ibias lob_p lob_n vdd vss
Rin rf_in vss 50
Rlo lo_p lo_n 100
Bp out_p vss v = {mix_vcm + mix_offset / 2} + {mix_k / 2} * v(rf_in, vss) * v(lo_p, lo_n) + {mix_leak / 2} * v(lo_p, lo_n)
Bn out_n vss v = {mix_vcm - mix_offset / 2} - {mix_k / 2} * v(rf_in, vss) * v(lo_p, lo_n) - {mix_leak / 2} * v(lo_p, lo_n)
Rsupply vdd vss {mix_rsupply}
Ribias ibias vss 10k
Rlob_p lob_p vss 10k
Rlob_n lob_n vss 10k

* NETS THE BENCH WRITES
Rqb_p qb_p vss 1k
Rqb_n qb_n vss 1k
Rrf_p rf_p vss 1k
Rrf_n rf_n vss 1k
Rem_p em_p vss 1k
Rem_n em_n vss 1k
Rrb rb vss 1k
Rer er vss 1k
Rch ch vss 1k
Rcr cr vss 1k
Rtail tail vss 1k
XG vss quad_nets
.ends mixer

.subckt quad_nets vss
Rx_p x_p vss 1k
Rx_n x_n vss 1k
.ends quad_nets

* The bias cell's stand-in, on its own supply in the bench
.subckt bias ibias lob idp1 idp2 idn1 idn2 vdd vss
Iibias vdd ibias 100u
Vlob lob vss 1.9
Rdp1 idp1 vss 1meg
Rdp2 idp2 vss 1meg
Rdn1 idn1 vss 1meg
Rdn2 idn2 vss 1meg
.ends bias
