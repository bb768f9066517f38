dav8t model_column: read current, bitline capacitance, trip point and sense delays of one column
* The corner and the cells are included ahead of this deck by python3 -m
* dav8t.model, which also sets rbl_wire, the largest read-bitline wire
* capacitance of the extracted array.

* SUPPLIES
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}

* FORCED COLUMN
* vforce takes the read bitline from VDD down to 0.4 VDD and back in equal
* ramps with every wordline closed, so the difference of the two charges
* gives the devices' capacitance. Then word 0, which holds 1, opens and the
* bitline steps down from VDD in plateaus, which give the read current less
* the keeper's. The other 15 cells hold 0, so that their read ports only leak.
vforce rblm 0 pwl(0 {vdd} 0.2n {vdd} 1.2n {0.4*vdd} 2.2n {vdd}
+ 2.98n {vdd} 3.0n {0.95*vdd} 3.18n {0.95*vdd} 3.2n {0.9*vdd} 3.38n {0.9*vdd} 3.4n {0.85*vdd}
+ 3.58n {0.85*vdd} 3.6n {0.8*vdd} 3.78n {0.8*vdd} 3.8n {0.75*vdd} 3.98n {0.75*vdd} 4.0n {0.7*vdd}
+ 4.18n {0.7*vdd} 4.2n {0.65*vdd} 4.38n {0.65*vdd} 4.4n {0.6*vdd} 4.58n {0.6*vdd} 4.6n {0.55*vdd}
+ 4.78n {0.55*vdd} 4.8n {0.5*vdd} 4.98n {0.5*vdd} 5.0n {0.45*vdd} 5.18n {0.45*vdd} 5.2n {0.4*vdd})
vrwlm rwlm 0 pwl(0 0 2.4n 0 2.45n {vdd})
xm0 0 0 0 rblm rwlm vdd 0 dav8t_bitcell
xm1 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xm2 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xm3 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xm4 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xm5 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xm6 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xm7 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xm8 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xm9 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xm10 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xm11 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xm12 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xm13 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xm14 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xm15 0 0 0 rblm 0 vdd 0 dav8t_bitcell
xprem vdd 0 rblm pm1 pm2 pm3 pm4 pm5 pm6 pm7 pm8 pm9 pm10 pm11 pm12 pm13 pm14 pm15 vdd 0 dav8t_precharge   ; held off
xsam rblm vdd qm vdd 0 dav8t_sense
xlm qlm qm vtb 0 sg13g2_inv_1
cqm qm 0 10f

* READ COLUMN
* Reads word 0 (1), word 1 (0) and word 0 again. The bitline carries the
* wire capacitance of the slowest extracted column. With no decoder here
* REN_FAR is tied low, so the precharge follows ren, as it does on the
* opening edge that the model takes from this run.
vrens ren_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0 2.5n 0 2.55n {vdd} 3.5n {vdd} 3.55n 0
+ 4.5n 0 4.55n {vdd} 5.5n {vdd} 5.55n 0)
vrws0 rws0_src 0 pwl(0 0 0.7n 0 0.75n {vdd} 1.7n {vdd} 1.75n 0 4.7n 0 4.75n {vdd} 5.7n {vdd} 5.75n 0)
vrws1 rws1_src 0 pwl(0 0 2.7n 0 2.75n {vdd} 3.7n {vdd} 3.75n 0)
xbrens rens_in ren_src vtb 0 sg13g2_buf_4
xdrens rens rens_in vtb 0 sg13g2_buf_8
xbrws0 rws0 rws0_src vtb 0 sg13g2_buf_4
xbrws1 rws1 rws1_src vtb 0 sg13g2_buf_4
crens rens 0 12f
xs0 0 0 0 rbls rws0 vdd 0 dav8t_bitcell
xs1 0 0 0 rbls rws1 vdd 0 dav8t_bitcell
xs2 0 0 0 rbls 0 vdd 0 dav8t_bitcell
xs3 0 0 0 rbls 0 vdd 0 dav8t_bitcell
xs4 0 0 0 rbls 0 vdd 0 dav8t_bitcell
xs5 0 0 0 rbls 0 vdd 0 dav8t_bitcell
xs6 0 0 0 rbls 0 vdd 0 dav8t_bitcell
xs7 0 0 0 rbls 0 vdd 0 dav8t_bitcell
xs8 0 0 0 rbls 0 vdd 0 dav8t_bitcell
xs9 0 0 0 rbls 0 vdd 0 dav8t_bitcell
xs10 0 0 0 rbls 0 vdd 0 dav8t_bitcell
xs11 0 0 0 rbls 0 vdd 0 dav8t_bitcell
xs12 0 0 0 rbls 0 vdd 0 dav8t_bitcell
xs13 0 0 0 rbls 0 vdd 0 dav8t_bitcell
xs14 0 0 0 rbls 0 vdd 0 dav8t_bitcell
xs15 0 0 0 rbls 0 vdd 0 dav8t_bitcell
cwire rbls 0 {rbl_wire}
xpres rens 0 rbls ps1 ps2 ps3 ps4 ps5 ps6 ps7 ps8 ps9 ps10 ps11 ps12 ps13 ps14 ps15 vdd 0 dav8t_precharge
xsas rbls rens qs vdd 0 dav8t_sense
xls qls qs vtb 0 sg13g2_inv_1
cqs qs 0 10f

* TRIP POINT
* A spare sense on a swept input.
vtin tin 0 0
xst tin vdd qt vdd 0 dav8t_sense

* STORED DATA
.ic v(xm0.q)={vdd} v(xm0.qb)=0 v(xs0.q)={vdd} v(xs0.qb)=0
.ic v(xm1.q)=0 v(xm1.qb)={vdd} v(xs1.q)=0 v(xs1.qb)={vdd}
.ic v(xm2.q)=0 v(xm2.qb)={vdd} v(xs2.q)=0 v(xs2.qb)={vdd}
.ic v(xm3.q)=0 v(xm3.qb)={vdd} v(xs3.q)=0 v(xs3.qb)={vdd}
.ic v(xm4.q)=0 v(xm4.qb)={vdd} v(xs4.q)=0 v(xs4.qb)={vdd}
.ic v(xm5.q)=0 v(xm5.qb)={vdd} v(xs5.q)=0 v(xs5.qb)={vdd}
.ic v(xm6.q)=0 v(xm6.qb)={vdd} v(xs6.q)=0 v(xs6.qb)={vdd}
.ic v(xm7.q)=0 v(xm7.qb)={vdd} v(xs7.q)=0 v(xs7.qb)={vdd}
.ic v(xm8.q)=0 v(xm8.qb)={vdd} v(xs8.q)=0 v(xs8.qb)={vdd}
.ic v(xm9.q)=0 v(xm9.qb)={vdd} v(xs9.q)=0 v(xs9.qb)={vdd}
.ic v(xm10.q)=0 v(xm10.qb)={vdd} v(xs10.q)=0 v(xs10.qb)={vdd}
.ic v(xm11.q)=0 v(xm11.qb)={vdd} v(xs11.q)=0 v(xs11.qb)={vdd}
.ic v(xm12.q)=0 v(xm12.qb)={vdd} v(xs12.q)=0 v(xs12.qb)={vdd}
.ic v(xm13.q)=0 v(xm13.qb)={vdd} v(xs13.q)=0 v(xs13.qb)={vdd}
.ic v(xm14.q)=0 v(xm14.qb)={vdd} v(xs14.q)=0 v(xs14.qb)={vdd}
.ic v(xm15.q)=0 v(xm15.qb)={vdd} v(xs15.q)=0 v(xs15.qb)={vdd}

.save v(rblm) v(rwlm) i(vforce) v(rens) v(rws0) v(rbls) v(qs) v(tin) v(xst.s)

.control
set num_threads=1
tran 5p 6n 0 20p
set filetype=ascii
write model_column.raw v(rblm) v(rwlm) i(vforce) v(rens) v(rws0) v(rbls) v(qs)
dc vtin 0 1.4 1m
write model_trip.raw v(tin) v(xst.s)
.endc
.end
