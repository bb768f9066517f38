dav8t read_path: ren to Q of the slowest word through the decoder, array, precharge and sense
.include ../spice/dav8t_bitcell.spice
.include ../spice/dav8t_column.spice
.include ../spice/dav8t_array.spice
.include ../spice/dav8t_decoder.spice
.include ../spice/dav8t_precharge.spice
.include ../spice/dav8t_sense.spice
.include ../spice/dav8t_write_driver.spice
.param vdd=1.08

* SUPPLIES
* The testbench buffers and the Q loads have their own supply.
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}

* CONTROLLER OUTPUTS
* Word 14 has the slowest read wordline of the extracted array, 12 ps
* behind the other rows at ss, -40 C. Word 1, which differs in every
* address bit, is read first so that every Q is 0 before the measured read
* at 3 ns. ren falls again at 4.5 ns so that the latches close on the data.
vren ren_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0 3n 0 3.05n {vdd} 4.5n {vdd} 4.55n 0)
xbren ren_in ren_src vtb 0 sg13g2_buf_4
xdren ren ren_in vdd 0 sg13g2_buf_8   ; the controller's ren driver, on the macro supply
vwen wen_src 0 0
xbwen wen wen_src vtb 0 sg13g2_buf_4
va0 a0_src 0 pwl(0 {vdd} 1.8n {vdd} 1.85n 0)
va1 a1_src 0 pwl(0 0 1.8n 0 1.85n {vdd})
va2 a2_src 0 pwl(0 0 1.8n 0 1.85n {vdd})
va3 a3_src 0 pwl(0 0 1.8n 0 1.85n {vdd})
xba0 addr0 a0_src vtb 0 sg13g2_buf_4
xba1 addr1 a1_src vtb 0 sg13g2_buf_4
xba2 addr2 a2_src vtb 0 sg13g2_buf_4
xba3 addr3 a3_src vtb 0 sg13g2_buf_4
vwd wd_src 0 0
xbwd wdata wd_src vtb 0 sg13g2_buf_4

* WIRES FROM THE CONTROLLER
* The estimates of the macro netlist.
cwren  ren     0 12f
cwwen  wen     0 5f
cwrenf ren_far 0 5f
cwwenf wen_far 0 5f
cwa0   addr0   0 5f
cwa1   addr1   0 5f
cwa2   addr2   0 5f
cwa3   addr3   0 5f
cwwd   wdata   0 5f

* LATCH-ENABLE LOADS
xlren ren_far_out ren_far vtb 0 sg13g2_inv_1
xlwen wen_far_out wen_far vtb 0 sg13g2_inv_1

* ROW DECODER
xdec addr0 addr1 addr2 addr3 ren wen
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ren_far wen_far vdd 0 dav8t_decoder

* ARRAY
xarray wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 dav8t_array

* PRECHARGE
xpre ren ren_far rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7
+ rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdd 0 dav8t_precharge

* SENSE
xsa0 rbl0 ren q0 vdd 0 dav8t_sense
xsa1 rbl1 ren q1 vdd 0 dav8t_sense
xsa2 rbl2 ren q2 vdd 0 dav8t_sense
xsa3 rbl3 ren q3 vdd 0 dav8t_sense
xsa4 rbl4 ren q4 vdd 0 dav8t_sense
xsa5 rbl5 ren q5 vdd 0 dav8t_sense
xsa6 rbl6 ren q6 vdd 0 dav8t_sense
xsa7 rbl7 ren q7 vdd 0 dav8t_sense
xsa8 rbl8 ren q8 vdd 0 dav8t_sense
xsa9 rbl9 ren q9 vdd 0 dav8t_sense
xsa10 rbl10 ren q10 vdd 0 dav8t_sense
xsa11 rbl11 ren q11 vdd 0 dav8t_sense
xsa12 rbl12 ren q12 vdd 0 dav8t_sense
xsa13 rbl13 ren q13 vdd 0 dav8t_sense
xsa14 rbl14 ren q14 vdd 0 dav8t_sense
xsa15 rbl15 ren q15 vdd 0 dav8t_sense

* WRITE DRIVERS
* Held at 0, as between writes.
xwd0 wdata wbl0 wblb0 vdd 0 dav8t_write_driver
xwd1 wdata wbl1 wblb1 vdd 0 dav8t_write_driver
xwd2 wdata wbl2 wblb2 vdd 0 dav8t_write_driver
xwd3 wdata wbl3 wblb3 vdd 0 dav8t_write_driver
xwd4 wdata wbl4 wblb4 vdd 0 dav8t_write_driver
xwd5 wdata wbl5 wblb5 vdd 0 dav8t_write_driver
xwd6 wdata wbl6 wblb6 vdd 0 dav8t_write_driver
xwd7 wdata wbl7 wblb7 vdd 0 dav8t_write_driver
xwd8 wdata wbl8 wblb8 vdd 0 dav8t_write_driver
xwd9 wdata wbl9 wblb9 vdd 0 dav8t_write_driver
xwd10 wdata wbl10 wblb10 vdd 0 dav8t_write_driver
xwd11 wdata wbl11 wblb11 vdd 0 dav8t_write_driver
xwd12 wdata wbl12 wblb12 vdd 0 dav8t_write_driver
xwd13 wdata wbl13 wblb13 vdd 0 dav8t_write_driver
xwd14 wdata wbl14 wblb14 vdd 0 dav8t_write_driver
xwd15 wdata wbl15 wblb15 vdd 0 dav8t_write_driver

* OUTPUT LOADS
xl0 ql0 q0 vtb 0 sg13g2_inv_1
cq0 q0 0 10f
xl1 ql1 q1 vtb 0 sg13g2_inv_1
cq1 q1 0 10f
xl2 ql2 q2 vtb 0 sg13g2_inv_1
cq2 q2 0 10f
xl3 ql3 q3 vtb 0 sg13g2_inv_1
cq3 q3 0 10f
xl4 ql4 q4 vtb 0 sg13g2_inv_1
cq4 q4 0 10f
xl5 ql5 q5 vtb 0 sg13g2_inv_1
cq5 q5 0 10f
xl6 ql6 q6 vtb 0 sg13g2_inv_1
cq6 q6 0 10f
xl7 ql7 q7 vtb 0 sg13g2_inv_1
cq7 q7 0 10f
xl8 ql8 q8 vtb 0 sg13g2_inv_1
cq8 q8 0 10f
xl9 ql9 q9 vtb 0 sg13g2_inv_1
cq9 q9 0 10f
xl10 ql10 q10 vtb 0 sg13g2_inv_1
cq10 q10 0 10f
xl11 ql11 q11 vtb 0 sg13g2_inv_1
cq11 q11 0 10f
xl12 ql12 q12 vtb 0 sg13g2_inv_1
cq12 q12 0 10f
xl13 ql13 q13 vtb 0 sg13g2_inv_1
cq13 q13 0 10f
xl14 ql14 q14 vtb 0 sg13g2_inv_1
cq14 q14 0 10f
xl15 ql15 q15 vtb 0 sg13g2_inv_1
cq15 q15 0 10f

* STORED DATA
* Word 14 holds 1 in every column and every other word holds 0, so no
* unselected read port helps to discharge a read bitline.
.ic v(xarray.xc0.xb0.q)=0 v(xarray.xc0.xb1.q)=0 v(xarray.xc0.xb2.q)=0 v(xarray.xc0.xb3.q)=0 v(xarray.xc0.xb4.q)=0 v(xarray.xc0.xb5.q)=0 v(xarray.xc0.xb6.q)=0 v(xarray.xc0.xb7.q)=0
+ v(xarray.xc0.xb8.q)=0 v(xarray.xc0.xb9.q)=0 v(xarray.xc0.xb10.q)=0 v(xarray.xc0.xb11.q)=0 v(xarray.xc0.xb12.q)=0 v(xarray.xc0.xb13.q)=0 v(xarray.xc0.xb14.q)={vdd} v(xarray.xc0.xb15.q)=0
.ic v(xarray.xc1.xb0.q)=0 v(xarray.xc1.xb1.q)=0 v(xarray.xc1.xb2.q)=0 v(xarray.xc1.xb3.q)=0 v(xarray.xc1.xb4.q)=0 v(xarray.xc1.xb5.q)=0 v(xarray.xc1.xb6.q)=0 v(xarray.xc1.xb7.q)=0
+ v(xarray.xc1.xb8.q)=0 v(xarray.xc1.xb9.q)=0 v(xarray.xc1.xb10.q)=0 v(xarray.xc1.xb11.q)=0 v(xarray.xc1.xb12.q)=0 v(xarray.xc1.xb13.q)=0 v(xarray.xc1.xb14.q)={vdd} v(xarray.xc1.xb15.q)=0
.ic v(xarray.xc2.xb0.q)=0 v(xarray.xc2.xb1.q)=0 v(xarray.xc2.xb2.q)=0 v(xarray.xc2.xb3.q)=0 v(xarray.xc2.xb4.q)=0 v(xarray.xc2.xb5.q)=0 v(xarray.xc2.xb6.q)=0 v(xarray.xc2.xb7.q)=0
+ v(xarray.xc2.xb8.q)=0 v(xarray.xc2.xb9.q)=0 v(xarray.xc2.xb10.q)=0 v(xarray.xc2.xb11.q)=0 v(xarray.xc2.xb12.q)=0 v(xarray.xc2.xb13.q)=0 v(xarray.xc2.xb14.q)={vdd} v(xarray.xc2.xb15.q)=0
.ic v(xarray.xc3.xb0.q)=0 v(xarray.xc3.xb1.q)=0 v(xarray.xc3.xb2.q)=0 v(xarray.xc3.xb3.q)=0 v(xarray.xc3.xb4.q)=0 v(xarray.xc3.xb5.q)=0 v(xarray.xc3.xb6.q)=0 v(xarray.xc3.xb7.q)=0
+ v(xarray.xc3.xb8.q)=0 v(xarray.xc3.xb9.q)=0 v(xarray.xc3.xb10.q)=0 v(xarray.xc3.xb11.q)=0 v(xarray.xc3.xb12.q)=0 v(xarray.xc3.xb13.q)=0 v(xarray.xc3.xb14.q)={vdd} v(xarray.xc3.xb15.q)=0
.ic v(xarray.xc4.xb0.q)=0 v(xarray.xc4.xb1.q)=0 v(xarray.xc4.xb2.q)=0 v(xarray.xc4.xb3.q)=0 v(xarray.xc4.xb4.q)=0 v(xarray.xc4.xb5.q)=0 v(xarray.xc4.xb6.q)=0 v(xarray.xc4.xb7.q)=0
+ v(xarray.xc4.xb8.q)=0 v(xarray.xc4.xb9.q)=0 v(xarray.xc4.xb10.q)=0 v(xarray.xc4.xb11.q)=0 v(xarray.xc4.xb12.q)=0 v(xarray.xc4.xb13.q)=0 v(xarray.xc4.xb14.q)={vdd} v(xarray.xc4.xb15.q)=0
.ic v(xarray.xc5.xb0.q)=0 v(xarray.xc5.xb1.q)=0 v(xarray.xc5.xb2.q)=0 v(xarray.xc5.xb3.q)=0 v(xarray.xc5.xb4.q)=0 v(xarray.xc5.xb5.q)=0 v(xarray.xc5.xb6.q)=0 v(xarray.xc5.xb7.q)=0
+ v(xarray.xc5.xb8.q)=0 v(xarray.xc5.xb9.q)=0 v(xarray.xc5.xb10.q)=0 v(xarray.xc5.xb11.q)=0 v(xarray.xc5.xb12.q)=0 v(xarray.xc5.xb13.q)=0 v(xarray.xc5.xb14.q)={vdd} v(xarray.xc5.xb15.q)=0
.ic v(xarray.xc6.xb0.q)=0 v(xarray.xc6.xb1.q)=0 v(xarray.xc6.xb2.q)=0 v(xarray.xc6.xb3.q)=0 v(xarray.xc6.xb4.q)=0 v(xarray.xc6.xb5.q)=0 v(xarray.xc6.xb6.q)=0 v(xarray.xc6.xb7.q)=0
+ v(xarray.xc6.xb8.q)=0 v(xarray.xc6.xb9.q)=0 v(xarray.xc6.xb10.q)=0 v(xarray.xc6.xb11.q)=0 v(xarray.xc6.xb12.q)=0 v(xarray.xc6.xb13.q)=0 v(xarray.xc6.xb14.q)={vdd} v(xarray.xc6.xb15.q)=0
.ic v(xarray.xc7.xb0.q)=0 v(xarray.xc7.xb1.q)=0 v(xarray.xc7.xb2.q)=0 v(xarray.xc7.xb3.q)=0 v(xarray.xc7.xb4.q)=0 v(xarray.xc7.xb5.q)=0 v(xarray.xc7.xb6.q)=0 v(xarray.xc7.xb7.q)=0
+ v(xarray.xc7.xb8.q)=0 v(xarray.xc7.xb9.q)=0 v(xarray.xc7.xb10.q)=0 v(xarray.xc7.xb11.q)=0 v(xarray.xc7.xb12.q)=0 v(xarray.xc7.xb13.q)=0 v(xarray.xc7.xb14.q)={vdd} v(xarray.xc7.xb15.q)=0
.ic v(xarray.xc8.xb0.q)=0 v(xarray.xc8.xb1.q)=0 v(xarray.xc8.xb2.q)=0 v(xarray.xc8.xb3.q)=0 v(xarray.xc8.xb4.q)=0 v(xarray.xc8.xb5.q)=0 v(xarray.xc8.xb6.q)=0 v(xarray.xc8.xb7.q)=0
+ v(xarray.xc8.xb8.q)=0 v(xarray.xc8.xb9.q)=0 v(xarray.xc8.xb10.q)=0 v(xarray.xc8.xb11.q)=0 v(xarray.xc8.xb12.q)=0 v(xarray.xc8.xb13.q)=0 v(xarray.xc8.xb14.q)={vdd} v(xarray.xc8.xb15.q)=0
.ic v(xarray.xc9.xb0.q)=0 v(xarray.xc9.xb1.q)=0 v(xarray.xc9.xb2.q)=0 v(xarray.xc9.xb3.q)=0 v(xarray.xc9.xb4.q)=0 v(xarray.xc9.xb5.q)=0 v(xarray.xc9.xb6.q)=0 v(xarray.xc9.xb7.q)=0
+ v(xarray.xc9.xb8.q)=0 v(xarray.xc9.xb9.q)=0 v(xarray.xc9.xb10.q)=0 v(xarray.xc9.xb11.q)=0 v(xarray.xc9.xb12.q)=0 v(xarray.xc9.xb13.q)=0 v(xarray.xc9.xb14.q)={vdd} v(xarray.xc9.xb15.q)=0
.ic v(xarray.xc10.xb0.q)=0 v(xarray.xc10.xb1.q)=0 v(xarray.xc10.xb2.q)=0 v(xarray.xc10.xb3.q)=0 v(xarray.xc10.xb4.q)=0 v(xarray.xc10.xb5.q)=0 v(xarray.xc10.xb6.q)=0 v(xarray.xc10.xb7.q)=0
+ v(xarray.xc10.xb8.q)=0 v(xarray.xc10.xb9.q)=0 v(xarray.xc10.xb10.q)=0 v(xarray.xc10.xb11.q)=0 v(xarray.xc10.xb12.q)=0 v(xarray.xc10.xb13.q)=0 v(xarray.xc10.xb14.q)={vdd} v(xarray.xc10.xb15.q)=0
.ic v(xarray.xc11.xb0.q)=0 v(xarray.xc11.xb1.q)=0 v(xarray.xc11.xb2.q)=0 v(xarray.xc11.xb3.q)=0 v(xarray.xc11.xb4.q)=0 v(xarray.xc11.xb5.q)=0 v(xarray.xc11.xb6.q)=0 v(xarray.xc11.xb7.q)=0
+ v(xarray.xc11.xb8.q)=0 v(xarray.xc11.xb9.q)=0 v(xarray.xc11.xb10.q)=0 v(xarray.xc11.xb11.q)=0 v(xarray.xc11.xb12.q)=0 v(xarray.xc11.xb13.q)=0 v(xarray.xc11.xb14.q)={vdd} v(xarray.xc11.xb15.q)=0
.ic v(xarray.xc12.xb0.q)=0 v(xarray.xc12.xb1.q)=0 v(xarray.xc12.xb2.q)=0 v(xarray.xc12.xb3.q)=0 v(xarray.xc12.xb4.q)=0 v(xarray.xc12.xb5.q)=0 v(xarray.xc12.xb6.q)=0 v(xarray.xc12.xb7.q)=0
+ v(xarray.xc12.xb8.q)=0 v(xarray.xc12.xb9.q)=0 v(xarray.xc12.xb10.q)=0 v(xarray.xc12.xb11.q)=0 v(xarray.xc12.xb12.q)=0 v(xarray.xc12.xb13.q)=0 v(xarray.xc12.xb14.q)={vdd} v(xarray.xc12.xb15.q)=0
.ic v(xarray.xc13.xb0.q)=0 v(xarray.xc13.xb1.q)=0 v(xarray.xc13.xb2.q)=0 v(xarray.xc13.xb3.q)=0 v(xarray.xc13.xb4.q)=0 v(xarray.xc13.xb5.q)=0 v(xarray.xc13.xb6.q)=0 v(xarray.xc13.xb7.q)=0
+ v(xarray.xc13.xb8.q)=0 v(xarray.xc13.xb9.q)=0 v(xarray.xc13.xb10.q)=0 v(xarray.xc13.xb11.q)=0 v(xarray.xc13.xb12.q)=0 v(xarray.xc13.xb13.q)=0 v(xarray.xc13.xb14.q)={vdd} v(xarray.xc13.xb15.q)=0
.ic v(xarray.xc14.xb0.q)=0 v(xarray.xc14.xb1.q)=0 v(xarray.xc14.xb2.q)=0 v(xarray.xc14.xb3.q)=0 v(xarray.xc14.xb4.q)=0 v(xarray.xc14.xb5.q)=0 v(xarray.xc14.xb6.q)=0 v(xarray.xc14.xb7.q)=0
+ v(xarray.xc14.xb8.q)=0 v(xarray.xc14.xb9.q)=0 v(xarray.xc14.xb10.q)=0 v(xarray.xc14.xb11.q)=0 v(xarray.xc14.xb12.q)=0 v(xarray.xc14.xb13.q)=0 v(xarray.xc14.xb14.q)={vdd} v(xarray.xc14.xb15.q)=0
.ic v(xarray.xc15.xb0.q)=0 v(xarray.xc15.xb1.q)=0 v(xarray.xc15.xb2.q)=0 v(xarray.xc15.xb3.q)=0 v(xarray.xc15.xb4.q)=0 v(xarray.xc15.xb5.q)=0 v(xarray.xc15.xb6.q)=0 v(xarray.xc15.xb7.q)=0
+ v(xarray.xc15.xb8.q)=0 v(xarray.xc15.xb9.q)=0 v(xarray.xc15.xb10.q)=0 v(xarray.xc15.xb11.q)=0 v(xarray.xc15.xb12.q)=0 v(xarray.xc15.xb13.q)=0 v(xarray.xc15.xb14.q)={vdd} v(xarray.xc15.xb15.q)=0

.tran 5p 6n 0 20p
.save v(ren) v(rwl14) v(xpre.pre)
.save v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
.save v(xsa0.s) v(xsa1.s) v(xsa2.s) v(xsa3.s) v(xsa4.s) v(xsa5.s) v(xsa6.s) v(xsa7.s) v(xsa8.s) v(xsa9.s) v(xsa10.s) v(xsa11.s) v(xsa12.s) v(xsa13.s) v(xsa14.s) v(xsa15.s)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* MEASURED READ
.meas tran t_ren when v(ren)={vdd/2} rise=2
.meas tran t_rwl when v(rwl14)={vdd/2} rise=1 td=2.5n
.meas tran t_pre when v(xpre.pre)={0.9*vdd} rise=2
.meas tran t_s0 when v(xsa0.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s1 when v(xsa1.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s2 when v(xsa2.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s3 when v(xsa3.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s4 when v(xsa4.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s5 when v(xsa5.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s6 when v(xsa6.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s7 when v(xsa7.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s8 when v(xsa8.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s9 when v(xsa9.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s10 when v(xsa10.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s11 when v(xsa11.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s12 when v(xsa12.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s13 when v(xsa13.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s14 when v(xsa14.s)={vdd/2} rise=1 td=2.5n
.meas tran t_s15 when v(xsa15.s)={vdd/2} rise=1 td=2.5n
.meas tran t_q0 when v(q0)={vdd/2} rise=1 td=2.5n
.meas tran t_q1 when v(q1)={vdd/2} rise=1 td=2.5n
.meas tran t_q2 when v(q2)={vdd/2} rise=1 td=2.5n
.meas tran t_q3 when v(q3)={vdd/2} rise=1 td=2.5n
.meas tran t_q4 when v(q4)={vdd/2} rise=1 td=2.5n
.meas tran t_q5 when v(q5)={vdd/2} rise=1 td=2.5n
.meas tran t_q6 when v(q6)={vdd/2} rise=1 td=2.5n
.meas tran t_q7 when v(q7)={vdd/2} rise=1 td=2.5n
.meas tran t_q8 when v(q8)={vdd/2} rise=1 td=2.5n
.meas tran t_q9 when v(q9)={vdd/2} rise=1 td=2.5n
.meas tran t_q10 when v(q10)={vdd/2} rise=1 td=2.5n
.meas tran t_q11 when v(q11)={vdd/2} rise=1 td=2.5n
.meas tran t_q12 when v(q12)={vdd/2} rise=1 td=2.5n
.meas tran t_q13 when v(q13)={vdd/2} rise=1 td=2.5n
.meas tran t_q14 when v(q14)={vdd/2} rise=1 td=2.5n
.meas tran t_q15 when v(q15)={vdd/2} rise=1 td=2.5n
.meas tran t_s_last param='max(max(max(max(t_s0, t_s1), max(t_s2, t_s3)), max(max(t_s4, t_s5), max(t_s6, t_s7))), max(max(max(t_s8, t_s9), max(t_s10, t_s11)), max(max(t_s12, t_s13), max(t_s14, t_s15))))'
.meas tran t_q_last param='max(max(max(max(t_q0, t_q1), max(t_q2, t_q3)), max(max(t_q4, t_q5), max(t_q6, t_q7))), max(max(max(t_q8, t_q9), max(t_q10, t_q11)), max(max(t_q12, t_q13), max(t_q14, t_q15))))'
.meas tran t_sense param='max(max(max(max(t_q0-t_s0, t_q1-t_s1), max(t_q2-t_s2, t_q3-t_s3)), max(max(t_q4-t_s4, t_q5-t_s5), max(t_q6-t_s6, t_q7-t_s7))), max(max(max(t_q8-t_s8, t_q9-t_s9), max(t_q10-t_s10, t_q11-t_s11)), max(max(t_q12-t_s12, t_q13-t_s13), max(t_q14-t_s14, t_q15-t_s15))))'

* LATCH CLOSE AND PRECHARGE
* After ren falls the precharge restores every bitline and pulls every s
* down, and each Q must stay at 1.
.meas tran t_close when v(ren)={vdd/2} fall=2
.meas tran t_rbl0 when v(rbl0)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl1 when v(rbl1)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl2 when v(rbl2)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl3 when v(rbl3)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl4 when v(rbl4)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl5 when v(rbl5)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl6 when v(rbl6)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl7 when v(rbl7)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl8 when v(rbl8)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl9 when v(rbl9)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl10 when v(rbl10)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl11 when v(rbl11)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl12 when v(rbl12)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl13 when v(rbl13)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl14 when v(rbl14)={0.9*vdd} rise=1 td=4.5n
.meas tran t_rbl15 when v(rbl15)={0.9*vdd} rise=1 td=4.5n
.meas tran q_min0 min v(q0) from=4.5n to=6n
.meas tran q_min1 min v(q1) from=4.5n to=6n
.meas tran q_min2 min v(q2) from=4.5n to=6n
.meas tran q_min3 min v(q3) from=4.5n to=6n
.meas tran q_min4 min v(q4) from=4.5n to=6n
.meas tran q_min5 min v(q5) from=4.5n to=6n
.meas tran q_min6 min v(q6) from=4.5n to=6n
.meas tran q_min7 min v(q7) from=4.5n to=6n
.meas tran q_min8 min v(q8) from=4.5n to=6n
.meas tran q_min9 min v(q9) from=4.5n to=6n
.meas tran q_min10 min v(q10) from=4.5n to=6n
.meas tran q_min11 min v(q11) from=4.5n to=6n
.meas tran q_min12 min v(q12) from=4.5n to=6n
.meas tran q_min13 min v(q13) from=4.5n to=6n
.meas tran q_min14 min v(q14) from=4.5n to=6n
.meas tran q_min15 min v(q15) from=4.5n to=6n
.meas tran t_rbl_last param='max(max(max(max(t_rbl0, t_rbl1), max(t_rbl2, t_rbl3)), max(max(t_rbl4, t_rbl5), max(t_rbl6, t_rbl7))), max(max(max(t_rbl8, t_rbl9), max(t_rbl10, t_rbl11)), max(max(t_rbl12, t_rbl13), max(t_rbl14, t_rbl15))))'
.meas tran q_low param='-max(max(max(max(-q_min0, -q_min1), max(-q_min2, -q_min3)), max(max(-q_min4, -q_min5), max(-q_min6, -q_min7))), max(max(max(-q_min8, -q_min9), max(-q_min10, -q_min11)), max(max(-q_min12, -q_min13), max(-q_min14, -q_min15))))'

* FIGURES
.meas tran access_ns param='(t_q_last-t_ren)*1e9'
.meas tran ren_to_rwl_ns param='(t_rwl-t_ren)*1e9'
.meas tran rwl_to_s_ns param='(t_s_last-t_rwl)*1e9'
.meas tran s_to_q_ns param='t_sense*1e9'
.meas tran precharge_lead_ns param='(t_rwl-t_pre)*1e9'
.meas tran recharge_ns param='(t_rbl_last-t_close)*1e9'
.meas tran q_hold_v param='q_low'

* The batch run does the .tran itself. A run command here would repeat it.
.control
set num_threads=1
.endc
.end
