* run at tt, 3.3 V, 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=3.3
.param tramp=0
.include cells.spice
.param tramp = 0
.param rg = 250
.param rf = 1k
.param vocm = 1.65
XB ibias lob idp1 idp2 idn1 idn2 vdd 0 bias
Xdut out_p out_n rf_in lo_p lo_n ibias_i lob lob vdd 0 mixer
Vib ibias ibias_i 0
.if (tramp == 0)
Vsup vdd 0 {vdd}
.ic v(xb.pg)={vdd} v(xb.ps)={vdd} v(xb.nd)=0 v(xb.na)=0 v(xb.nb)=0  v(xb.ne)=0 v(xb.nc)=0 v(xb.n4)=0 v(xb.ng)=0
.else
Vsup vdd 0 pwl(0 0 {tramp} {vdd})
.endif
Vtr tr 0 {tramp}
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
.option method=gear reltol=1e-5
.save v(tr) i(vib) v(vdd) v(xdut.tail) v(xb.nd) v(xb.pg) v(xb.na) v(xb.nb) v(xb.ne) v(xb.ps)
.save v(xb.nc) v(xb.n4) v(xb.su) v(xb.sm) v(xb.ng) v(ibias) v(idp1) v(idp2) v(idn1) v(idn2) v(xb.y)
.save v(xb.yd) v(xb.lg) v(lob) v(xdut.xg.x_p) v(xdut.rf_p) v(xdut.em_p) v(xdut.xg.x_n) v(xdut.rf_n) v(xdut.em_n) v(out_p)
.save v(xdut.qb_p) v(out_n) v(xdut.qb_n) v(rf_in) v(xdut.rb) v(xdut.ch) v(ibias_i) v(xdut.cr) v(xdut.er) v(lo_p)
.save v(lo_n)
.control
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
.param vdd=3.3
.param tramp=0
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
