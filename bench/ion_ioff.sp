dav8t ion_ioff: read current of one cell against the read-port leakage of 15 unselected cells
.include ../spice/dav8t_bitcell.spice
.include ../spice/dav8t_column.spice
.param vdd=1.32

* SUPPLIES
* The read bitlines are held at the precharge level by sources that measure
* their current. Each column is its own data pattern.
vdda vdda 0 {vdd}
vtb vtb 0 {vdd}
vrbl_on rbl_on 0 {vdd}
vrbl_ones rbl_ones 0 {vdd}
vrbl_zeros rbl_zeros 0 {vdd}
vwbl wbl 0 0
vwblb wblb 0 {vdd}

* READ WORDLINE
vrwl_src rwl_src 0 PWL(0 0 1n 0 1.05n {vdd})
xbrwl rwl_on rwl_src vtb 0 sg13g2_buf_4

* COLUMNS
* on: word 0 stores 1 and is read, the other words store 0
* ones: words 1 to 15 store 1 and no word is read, the worst leakage
* zeros: every word stores 0 and no word is read
xon wbl wblb rbl_on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 dav8t_column
xones wbl wblb rbl_ones 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 dav8t_column
xzeros wbl wblb rbl_zeros 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 dav8t_column

* DATA
.ic v(xon.xb0.q)={vdd} v(xon.xb0.qb)=0 v(xon.xb1.q)=0 v(xon.xb1.qb)={vdd}
+ v(xon.xb2.q)=0 v(xon.xb2.qb)={vdd} v(xon.xb3.q)=0 v(xon.xb3.qb)={vdd}
+ v(xon.xb4.q)=0 v(xon.xb4.qb)={vdd} v(xon.xb5.q)=0 v(xon.xb5.qb)={vdd}
+ v(xon.xb6.q)=0 v(xon.xb6.qb)={vdd} v(xon.xb7.q)=0 v(xon.xb7.qb)={vdd}
+ v(xon.xb8.q)=0 v(xon.xb8.qb)={vdd} v(xon.xb9.q)=0 v(xon.xb9.qb)={vdd}
+ v(xon.xb10.q)=0 v(xon.xb10.qb)={vdd} v(xon.xb11.q)=0 v(xon.xb11.qb)={vdd}
+ v(xon.xb12.q)=0 v(xon.xb12.qb)={vdd} v(xon.xb13.q)=0 v(xon.xb13.qb)={vdd}
+ v(xon.xb14.q)=0 v(xon.xb14.qb)={vdd} v(xon.xb15.q)=0 v(xon.xb15.qb)={vdd}
.ic v(xones.xb0.q)=0 v(xones.xb0.qb)={vdd} v(xones.xb1.q)={vdd} v(xones.xb1.qb)=0
+ v(xones.xb2.q)={vdd} v(xones.xb2.qb)=0 v(xones.xb3.q)={vdd} v(xones.xb3.qb)=0
+ v(xones.xb4.q)={vdd} v(xones.xb4.qb)=0 v(xones.xb5.q)={vdd} v(xones.xb5.qb)=0
+ v(xones.xb6.q)={vdd} v(xones.xb6.qb)=0 v(xones.xb7.q)={vdd} v(xones.xb7.qb)=0
+ v(xones.xb8.q)={vdd} v(xones.xb8.qb)=0 v(xones.xb9.q)={vdd} v(xones.xb9.qb)=0
+ v(xones.xb10.q)={vdd} v(xones.xb10.qb)=0 v(xones.xb11.q)={vdd} v(xones.xb11.qb)=0
+ v(xones.xb12.q)={vdd} v(xones.xb12.qb)=0 v(xones.xb13.q)={vdd} v(xones.xb13.qb)=0
+ v(xones.xb14.q)={vdd} v(xones.xb14.qb)=0 v(xones.xb15.q)={vdd} v(xones.xb15.qb)=0
.ic v(xzeros.xb0.q)=0 v(xzeros.xb0.qb)={vdd} v(xzeros.xb1.q)=0 v(xzeros.xb1.qb)={vdd}
+ v(xzeros.xb2.q)=0 v(xzeros.xb2.qb)={vdd} v(xzeros.xb3.q)=0 v(xzeros.xb3.qb)={vdd}
+ v(xzeros.xb4.q)=0 v(xzeros.xb4.qb)={vdd} v(xzeros.xb5.q)=0 v(xzeros.xb5.qb)={vdd}
+ v(xzeros.xb6.q)=0 v(xzeros.xb6.qb)={vdd} v(xzeros.xb7.q)=0 v(xzeros.xb7.qb)={vdd}
+ v(xzeros.xb8.q)=0 v(xzeros.xb8.qb)={vdd} v(xzeros.xb9.q)=0 v(xzeros.xb9.qb)={vdd}
+ v(xzeros.xb10.q)=0 v(xzeros.xb10.qb)={vdd} v(xzeros.xb11.q)=0 v(xzeros.xb11.qb)={vdd}
+ v(xzeros.xb12.q)=0 v(xzeros.xb12.qb)={vdd} v(xzeros.xb13.q)=0 v(xzeros.xb13.qb)={vdd}
+ v(xzeros.xb14.q)=0 v(xzeros.xb14.qb)={vdd} v(xzeros.xb15.q)=0 v(xzeros.xb15.qb)={vdd}

.tran 10p 10n 0 100p
.save i(vrbl_on) i(vrbl_ones) i(vrbl_zeros) v(xon.xb0.q) v(xones.xb1.q)

* FIGURES
.meas tran read_current avg i(vrbl_on) from=8n to=10n
.meas tran leakage_ones avg i(vrbl_ones) from=8n to=10n
.meas tran leakage_zeros avg i(vrbl_zeros) from=8n to=10n
.meas tran read_current_ua param='-read_current*1e6'
.meas tran leakage_ones_na param='-leakage_ones*1e9'
.meas tran leakage_zeros_na param='-leakage_zeros*1e9'
.meas tran read_current_ratio param='read_current_ua*1e3/max(leakage_ones_na, leakage_zeros_na)'

.end
