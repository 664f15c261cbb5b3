startup: the bias cell and the mixer from the dead state (tramp = 0) or with vdd ramped from 0 V in tramp

* tramp = 0: vdd is held at its full value and the reference's nodes are set by .ic to their values at
* zero current. The .ic holds through the initial operating point (never uic) and is released at t = 0.
* tramp > 0: vdd rises from 0 V in tramp, and every node starts discharged from the operating point at
* 0 V. Each run goes on for 12 us after the release or the end of the ramp, and the post script reads
* the settled currents from 10 us on against the clean design's figures (the note Bias, Start-up).
.param tramp = 0

* the driver's input network, as in the mixer's benches
.param rg = 250
.param rf = 1k
.param vocm = 1.65

XB ibias lob idp1 idp2 idn1 idn2 vdd 0 bias
Xdut out_p out_n rf_in lo_p lo_n ibias_i lob lob vdd 0 mixer

* the reference current, through the mixer's replica
Vib ibias ibias_i 0

.if (tramp == 0)
Vsup vdd 0 {vdd}
.ic v(xb.pg)={vdd} v(xb.ps)={vdd} v(xb.nd)=0 v(xb.na)=0 v(xb.nb)=0
+ v(xb.ne)=0 v(xb.nc)=0 v(xb.n4)=0 v(xb.ng)=0
.else
Vsup vdd 0 pwl(0 0 {tramp} {vdd})
.endif
* the record carries its own ramp time
Vtr tr 0 {tramp}

* the driver's currents end at mid-supply, and rise with it
Edp idp1 0 vdd 0 0.5
Vdp2 idp2 idp1 0
Edn idn1 0 vdd 0 0.5
Vdn2 idn2 idn1 0

Rg_p out_p in_p {rg}
Rg_n out_n in_n {rg}
Rf_p in_p ocm {rf}
Rf_n in_n ocm {rf}
Cin_p in_p 0 10p
Cin_n in_n 0 10p
Eocm ocm 0 vdd 0 {vocm / vdd}

Rrf rf_in 0 50
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

* The default tolerance lets a run drift by about 2 % over 10 us after the start at fast_cold, where
* the operating point holds still; 1e-5 keeps it within 0.1 %. Gear integration gets every corner
* through the 10 ns ramp, where the trapezoidal rule stopped with "timestep too small". The step is
* at most 10 ns.
.option method=gear reltol=1e-5

* RECORD
* Every net of both cells is saved for their device voltages. A copy without some of these nets (the
* planted fault without start-up) leaves their columns out instead of stopping the run.
.save v(tr) i(vib) v(vdd) v(xdut.tail) v(xb.nd) v(xb.pg) v(xb.na) v(xb.nb) v(xb.ne) v(xb.ps)
.save v(xb.nc) v(xb.n4) v(xb.su) v(xb.sm) v(xb.ng) v(ibias) v(idp1) v(idp2) v(idn1) v(idn2) v(xb.y)
.save v(xb.yd) v(xb.lg) v(lob) v(xdut.xg.x_p) v(xdut.rf_p) v(xdut.em_p) v(xdut.xg.x_n) v(xdut.rf_n) v(xdut.em_n) v(out_p)
.save v(xdut.qb_p) v(out_n) v(xdut.qb_n) v(rf_in) v(xdut.rb) v(xdut.ch) v(ibias_i) v(xdut.cr) v(xdut.er) v(lo_p)
.save v(lo_n)

.control
* the design's own operating point, which ignores .ic, read only from the dead state's run where vdd is
* already at its full value
let tramp = @vtr[dc]
if tramp = 0
  op
  let op_ibias_ua = i(vib) * 1e6
  let op_tail_v = v(xdut.tail)
  print op_ibias_ua op_tail_v
end
let tstop = tramp + 12u
tran 1n $&tstop 0 10n
set wr_vecnames
set wr_singlescale
wrdata startup.txt all
.endc
.end
