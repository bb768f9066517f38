dav8t array_rbl: read bitline fall of the far cell through the extracted array, precharge and sense on every bitline
.include ../spice/dav8t_bitcell.spice
.include ../spice/dav8t_column.spice
.include ../spice/dav8t_array.spice
.include ../spice/dav8t_decoder.spice
.include ../spice/dav8t_precharge.spice
.include ../spice/dav8t_sense.spice
.include ../spice/dav8t_write_driver.spice
.param vdd=1.2

* SUPPLIES
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}

* CONTROLLER OUTPUTS
* Address 15 and the write enable are static. ren rises at 1 ns and opens
* RWL15, the row farthest from the precharge and sense; column 15 is the
* column farthest from the decoder.
va_src a_src 0 {vdd}
vwen_src wen_src 0 0
vwd_src wd_src 0 0
vren_src ren_src 0 pwl(0 0 1n 0 1.05n {vdd})
xba0  a0  a_src   vtb 0 sg13g2_buf_4
xba1  a1  a_src   vtb 0 sg13g2_buf_4
xba2  a2  a_src   vtb 0 sg13g2_buf_4
xba3  a3  a_src   vtb 0 sg13g2_buf_4
xbwen wen wen_src vtb 0 sg13g2_buf_4
xbwd  wd  wd_src  vtb 0 sg13g2_buf_4
xbren ren ren_src vtb 0 sg13g2_buf_8

* WIRES TO THE CONTROLLER
* ren runs to the decoder, the precharge buffer and 16 senses.
cwren ren 0 20f
cwwd  wd  0 10f

* DECODER
xdec a0 a1 a2 a3 ren wen
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ren_far wen_far vdd 0 dav8t_decoder
xlren ren_far_out ren_far vtb 0 sg13g2_inv_1
xlwen wen_far_out wen_far vtb 0 sg13g2_inv_1

* WRITE DRIVERS
* Every column writes 0, as the drivers hold the write bitlines between writes.
xwd0 wd wbl0 wblb0 vdd 0 dav8t_write_driver
xwd1 wd wbl1 wblb1 vdd 0 dav8t_write_driver
xwd2 wd wbl2 wblb2 vdd 0 dav8t_write_driver
xwd3 wd wbl3 wblb3 vdd 0 dav8t_write_driver
xwd4 wd wbl4 wblb4 vdd 0 dav8t_write_driver
xwd5 wd wbl5 wblb5 vdd 0 dav8t_write_driver
xwd6 wd wbl6 wblb6 vdd 0 dav8t_write_driver
xwd7 wd wbl7 wblb7 vdd 0 dav8t_write_driver
xwd8 wd wbl8 wblb8 vdd 0 dav8t_write_driver
xwd9 wd wbl9 wblb9 vdd 0 dav8t_write_driver
xwd10 wd wbl10 wblb10 vdd 0 dav8t_write_driver
xwd11 wd wbl11 wblb11 vdd 0 dav8t_write_driver
xwd12 wd wbl12 wblb12 vdd 0 dav8t_write_driver
xwd13 wd wbl13 wblb13 vdd 0 dav8t_write_driver
xwd14 wd wbl14 wblb14 vdd 0 dav8t_write_driver
xwd15 wd wbl15 wblb15 vdd 0 dav8t_write_driver

* ARRAY
xarray wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 dav8t_array

* PRECHARGE AND SENSE
xpre ren ren_far rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vdd 0 dav8t_precharge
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
* DATA
* Every cell stores 1, so the 15 unselected read ports of each column leak
* their most while row 15 is read.
.ic v(xarray.xc0.xb0.q)={vdd} v(xarray.xc0.xb0.qb)=0 v(xarray.xc0.xb1.q)={vdd} v(xarray.xc0.xb1.qb)=0 v(xarray.xc0.xb2.q)={vdd} v(xarray.xc0.xb2.qb)=0 v(xarray.xc0.xb3.q)={vdd} v(xarray.xc0.xb3.qb)=0
+ v(xarray.xc0.xb4.q)={vdd} v(xarray.xc0.xb4.qb)=0 v(xarray.xc0.xb5.q)={vdd} v(xarray.xc0.xb5.qb)=0 v(xarray.xc0.xb6.q)={vdd} v(xarray.xc0.xb6.qb)=0 v(xarray.xc0.xb7.q)={vdd} v(xarray.xc0.xb7.qb)=0
+ v(xarray.xc0.xb8.q)={vdd} v(xarray.xc0.xb8.qb)=0 v(xarray.xc0.xb9.q)={vdd} v(xarray.xc0.xb9.qb)=0 v(xarray.xc0.xb10.q)={vdd} v(xarray.xc0.xb10.qb)=0 v(xarray.xc0.xb11.q)={vdd} v(xarray.xc0.xb11.qb)=0
+ v(xarray.xc0.xb12.q)={vdd} v(xarray.xc0.xb12.qb)=0 v(xarray.xc0.xb13.q)={vdd} v(xarray.xc0.xb13.qb)=0 v(xarray.xc0.xb14.q)={vdd} v(xarray.xc0.xb14.qb)=0 v(xarray.xc0.xb15.q)={vdd} v(xarray.xc0.xb15.qb)=0
.ic v(xarray.xc1.xb0.q)={vdd} v(xarray.xc1.xb0.qb)=0 v(xarray.xc1.xb1.q)={vdd} v(xarray.xc1.xb1.qb)=0 v(xarray.xc1.xb2.q)={vdd} v(xarray.xc1.xb2.qb)=0 v(xarray.xc1.xb3.q)={vdd} v(xarray.xc1.xb3.qb)=0
+ v(xarray.xc1.xb4.q)={vdd} v(xarray.xc1.xb4.qb)=0 v(xarray.xc1.xb5.q)={vdd} v(xarray.xc1.xb5.qb)=0 v(xarray.xc1.xb6.q)={vdd} v(xarray.xc1.xb6.qb)=0 v(xarray.xc1.xb7.q)={vdd} v(xarray.xc1.xb7.qb)=0
+ v(xarray.xc1.xb8.q)={vdd} v(xarray.xc1.xb8.qb)=0 v(xarray.xc1.xb9.q)={vdd} v(xarray.xc1.xb9.qb)=0 v(xarray.xc1.xb10.q)={vdd} v(xarray.xc1.xb10.qb)=0 v(xarray.xc1.xb11.q)={vdd} v(xarray.xc1.xb11.qb)=0
+ v(xarray.xc1.xb12.q)={vdd} v(xarray.xc1.xb12.qb)=0 v(xarray.xc1.xb13.q)={vdd} v(xarray.xc1.xb13.qb)=0 v(xarray.xc1.xb14.q)={vdd} v(xarray.xc1.xb14.qb)=0 v(xarray.xc1.xb15.q)={vdd} v(xarray.xc1.xb15.qb)=0
.ic v(xarray.xc2.xb0.q)={vdd} v(xarray.xc2.xb0.qb)=0 v(xarray.xc2.xb1.q)={vdd} v(xarray.xc2.xb1.qb)=0 v(xarray.xc2.xb2.q)={vdd} v(xarray.xc2.xb2.qb)=0 v(xarray.xc2.xb3.q)={vdd} v(xarray.xc2.xb3.qb)=0
+ v(xarray.xc2.xb4.q)={vdd} v(xarray.xc2.xb4.qb)=0 v(xarray.xc2.xb5.q)={vdd} v(xarray.xc2.xb5.qb)=0 v(xarray.xc2.xb6.q)={vdd} v(xarray.xc2.xb6.qb)=0 v(xarray.xc2.xb7.q)={vdd} v(xarray.xc2.xb7.qb)=0
+ v(xarray.xc2.xb8.q)={vdd} v(xarray.xc2.xb8.qb)=0 v(xarray.xc2.xb9.q)={vdd} v(xarray.xc2.xb9.qb)=0 v(xarray.xc2.xb10.q)={vdd} v(xarray.xc2.xb10.qb)=0 v(xarray.xc2.xb11.q)={vdd} v(xarray.xc2.xb11.qb)=0
+ v(xarray.xc2.xb12.q)={vdd} v(xarray.xc2.xb12.qb)=0 v(xarray.xc2.xb13.q)={vdd} v(xarray.xc2.xb13.qb)=0 v(xarray.xc2.xb14.q)={vdd} v(xarray.xc2.xb14.qb)=0 v(xarray.xc2.xb15.q)={vdd} v(xarray.xc2.xb15.qb)=0
.ic v(xarray.xc3.xb0.q)={vdd} v(xarray.xc3.xb0.qb)=0 v(xarray.xc3.xb1.q)={vdd} v(xarray.xc3.xb1.qb)=0 v(xarray.xc3.xb2.q)={vdd} v(xarray.xc3.xb2.qb)=0 v(xarray.xc3.xb3.q)={vdd} v(xarray.xc3.xb3.qb)=0
+ v(xarray.xc3.xb4.q)={vdd} v(xarray.xc3.xb4.qb)=0 v(xarray.xc3.xb5.q)={vdd} v(xarray.xc3.xb5.qb)=0 v(xarray.xc3.xb6.q)={vdd} v(xarray.xc3.xb6.qb)=0 v(xarray.xc3.xb7.q)={vdd} v(xarray.xc3.xb7.qb)=0
+ v(xarray.xc3.xb8.q)={vdd} v(xarray.xc3.xb8.qb)=0 v(xarray.xc3.xb9.q)={vdd} v(xarray.xc3.xb9.qb)=0 v(xarray.xc3.xb10.q)={vdd} v(xarray.xc3.xb10.qb)=0 v(xarray.xc3.xb11.q)={vdd} v(xarray.xc3.xb11.qb)=0
+ v(xarray.xc3.xb12.q)={vdd} v(xarray.xc3.xb12.qb)=0 v(xarray.xc3.xb13.q)={vdd} v(xarray.xc3.xb13.qb)=0 v(xarray.xc3.xb14.q)={vdd} v(xarray.xc3.xb14.qb)=0 v(xarray.xc3.xb15.q)={vdd} v(xarray.xc3.xb15.qb)=0
.ic v(xarray.xc4.xb0.q)={vdd} v(xarray.xc4.xb0.qb)=0 v(xarray.xc4.xb1.q)={vdd} v(xarray.xc4.xb1.qb)=0 v(xarray.xc4.xb2.q)={vdd} v(xarray.xc4.xb2.qb)=0 v(xarray.xc4.xb3.q)={vdd} v(xarray.xc4.xb3.qb)=0
+ v(xarray.xc4.xb4.q)={vdd} v(xarray.xc4.xb4.qb)=0 v(xarray.xc4.xb5.q)={vdd} v(xarray.xc4.xb5.qb)=0 v(xarray.xc4.xb6.q)={vdd} v(xarray.xc4.xb6.qb)=0 v(xarray.xc4.xb7.q)={vdd} v(xarray.xc4.xb7.qb)=0
+ v(xarray.xc4.xb8.q)={vdd} v(xarray.xc4.xb8.qb)=0 v(xarray.xc4.xb9.q)={vdd} v(xarray.xc4.xb9.qb)=0 v(xarray.xc4.xb10.q)={vdd} v(xarray.xc4.xb10.qb)=0 v(xarray.xc4.xb11.q)={vdd} v(xarray.xc4.xb11.qb)=0
+ v(xarray.xc4.xb12.q)={vdd} v(xarray.xc4.xb12.qb)=0 v(xarray.xc4.xb13.q)={vdd} v(xarray.xc4.xb13.qb)=0 v(xarray.xc4.xb14.q)={vdd} v(xarray.xc4.xb14.qb)=0 v(xarray.xc4.xb15.q)={vdd} v(xarray.xc4.xb15.qb)=0
.ic v(xarray.xc5.xb0.q)={vdd} v(xarray.xc5.xb0.qb)=0 v(xarray.xc5.xb1.q)={vdd} v(xarray.xc5.xb1.qb)=0 v(xarray.xc5.xb2.q)={vdd} v(xarray.xc5.xb2.qb)=0 v(xarray.xc5.xb3.q)={vdd} v(xarray.xc5.xb3.qb)=0
+ v(xarray.xc5.xb4.q)={vdd} v(xarray.xc5.xb4.qb)=0 v(xarray.xc5.xb5.q)={vdd} v(xarray.xc5.xb5.qb)=0 v(xarray.xc5.xb6.q)={vdd} v(xarray.xc5.xb6.qb)=0 v(xarray.xc5.xb7.q)={vdd} v(xarray.xc5.xb7.qb)=0
+ v(xarray.xc5.xb8.q)={vdd} v(xarray.xc5.xb8.qb)=0 v(xarray.xc5.xb9.q)={vdd} v(xarray.xc5.xb9.qb)=0 v(xarray.xc5.xb10.q)={vdd} v(xarray.xc5.xb10.qb)=0 v(xarray.xc5.xb11.q)={vdd} v(xarray.xc5.xb11.qb)=0
+ v(xarray.xc5.xb12.q)={vdd} v(xarray.xc5.xb12.qb)=0 v(xarray.xc5.xb13.q)={vdd} v(xarray.xc5.xb13.qb)=0 v(xarray.xc5.xb14.q)={vdd} v(xarray.xc5.xb14.qb)=0 v(xarray.xc5.xb15.q)={vdd} v(xarray.xc5.xb15.qb)=0
.ic v(xarray.xc6.xb0.q)={vdd} v(xarray.xc6.xb0.qb)=0 v(xarray.xc6.xb1.q)={vdd} v(xarray.xc6.xb1.qb)=0 v(xarray.xc6.xb2.q)={vdd} v(xarray.xc6.xb2.qb)=0 v(xarray.xc6.xb3.q)={vdd} v(xarray.xc6.xb3.qb)=0
+ v(xarray.xc6.xb4.q)={vdd} v(xarray.xc6.xb4.qb)=0 v(xarray.xc6.xb5.q)={vdd} v(xarray.xc6.xb5.qb)=0 v(xarray.xc6.xb6.q)={vdd} v(xarray.xc6.xb6.qb)=0 v(xarray.xc6.xb7.q)={vdd} v(xarray.xc6.xb7.qb)=0
+ v(xarray.xc6.xb8.q)={vdd} v(xarray.xc6.xb8.qb)=0 v(xarray.xc6.xb9.q)={vdd} v(xarray.xc6.xb9.qb)=0 v(xarray.xc6.xb10.q)={vdd} v(xarray.xc6.xb10.qb)=0 v(xarray.xc6.xb11.q)={vdd} v(xarray.xc6.xb11.qb)=0
+ v(xarray.xc6.xb12.q)={vdd} v(xarray.xc6.xb12.qb)=0 v(xarray.xc6.xb13.q)={vdd} v(xarray.xc6.xb13.qb)=0 v(xarray.xc6.xb14.q)={vdd} v(xarray.xc6.xb14.qb)=0 v(xarray.xc6.xb15.q)={vdd} v(xarray.xc6.xb15.qb)=0
.ic v(xarray.xc7.xb0.q)={vdd} v(xarray.xc7.xb0.qb)=0 v(xarray.xc7.xb1.q)={vdd} v(xarray.xc7.xb1.qb)=0 v(xarray.xc7.xb2.q)={vdd} v(xarray.xc7.xb2.qb)=0 v(xarray.xc7.xb3.q)={vdd} v(xarray.xc7.xb3.qb)=0
+ v(xarray.xc7.xb4.q)={vdd} v(xarray.xc7.xb4.qb)=0 v(xarray.xc7.xb5.q)={vdd} v(xarray.xc7.xb5.qb)=0 v(xarray.xc7.xb6.q)={vdd} v(xarray.xc7.xb6.qb)=0 v(xarray.xc7.xb7.q)={vdd} v(xarray.xc7.xb7.qb)=0
+ v(xarray.xc7.xb8.q)={vdd} v(xarray.xc7.xb8.qb)=0 v(xarray.xc7.xb9.q)={vdd} v(xarray.xc7.xb9.qb)=0 v(xarray.xc7.xb10.q)={vdd} v(xarray.xc7.xb10.qb)=0 v(xarray.xc7.xb11.q)={vdd} v(xarray.xc7.xb11.qb)=0
+ v(xarray.xc7.xb12.q)={vdd} v(xarray.xc7.xb12.qb)=0 v(xarray.xc7.xb13.q)={vdd} v(xarray.xc7.xb13.qb)=0 v(xarray.xc7.xb14.q)={vdd} v(xarray.xc7.xb14.qb)=0 v(xarray.xc7.xb15.q)={vdd} v(xarray.xc7.xb15.qb)=0
.ic v(xarray.xc8.xb0.q)={vdd} v(xarray.xc8.xb0.qb)=0 v(xarray.xc8.xb1.q)={vdd} v(xarray.xc8.xb1.qb)=0 v(xarray.xc8.xb2.q)={vdd} v(xarray.xc8.xb2.qb)=0 v(xarray.xc8.xb3.q)={vdd} v(xarray.xc8.xb3.qb)=0
+ v(xarray.xc8.xb4.q)={vdd} v(xarray.xc8.xb4.qb)=0 v(xarray.xc8.xb5.q)={vdd} v(xarray.xc8.xb5.qb)=0 v(xarray.xc8.xb6.q)={vdd} v(xarray.xc8.xb6.qb)=0 v(xarray.xc8.xb7.q)={vdd} v(xarray.xc8.xb7.qb)=0
+ v(xarray.xc8.xb8.q)={vdd} v(xarray.xc8.xb8.qb)=0 v(xarray.xc8.xb9.q)={vdd} v(xarray.xc8.xb9.qb)=0 v(xarray.xc8.xb10.q)={vdd} v(xarray.xc8.xb10.qb)=0 v(xarray.xc8.xb11.q)={vdd} v(xarray.xc8.xb11.qb)=0
+ v(xarray.xc8.xb12.q)={vdd} v(xarray.xc8.xb12.qb)=0 v(xarray.xc8.xb13.q)={vdd} v(xarray.xc8.xb13.qb)=0 v(xarray.xc8.xb14.q)={vdd} v(xarray.xc8.xb14.qb)=0 v(xarray.xc8.xb15.q)={vdd} v(xarray.xc8.xb15.qb)=0
.ic v(xarray.xc9.xb0.q)={vdd} v(xarray.xc9.xb0.qb)=0 v(xarray.xc9.xb1.q)={vdd} v(xarray.xc9.xb1.qb)=0 v(xarray.xc9.xb2.q)={vdd} v(xarray.xc9.xb2.qb)=0 v(xarray.xc9.xb3.q)={vdd} v(xarray.xc9.xb3.qb)=0
+ v(xarray.xc9.xb4.q)={vdd} v(xarray.xc9.xb4.qb)=0 v(xarray.xc9.xb5.q)={vdd} v(xarray.xc9.xb5.qb)=0 v(xarray.xc9.xb6.q)={vdd} v(xarray.xc9.xb6.qb)=0 v(xarray.xc9.xb7.q)={vdd} v(xarray.xc9.xb7.qb)=0
+ v(xarray.xc9.xb8.q)={vdd} v(xarray.xc9.xb8.qb)=0 v(xarray.xc9.xb9.q)={vdd} v(xarray.xc9.xb9.qb)=0 v(xarray.xc9.xb10.q)={vdd} v(xarray.xc9.xb10.qb)=0 v(xarray.xc9.xb11.q)={vdd} v(xarray.xc9.xb11.qb)=0
+ v(xarray.xc9.xb12.q)={vdd} v(xarray.xc9.xb12.qb)=0 v(xarray.xc9.xb13.q)={vdd} v(xarray.xc9.xb13.qb)=0 v(xarray.xc9.xb14.q)={vdd} v(xarray.xc9.xb14.qb)=0 v(xarray.xc9.xb15.q)={vdd} v(xarray.xc9.xb15.qb)=0
.ic v(xarray.xc10.xb0.q)={vdd} v(xarray.xc10.xb0.qb)=0 v(xarray.xc10.xb1.q)={vdd} v(xarray.xc10.xb1.qb)=0 v(xarray.xc10.xb2.q)={vdd} v(xarray.xc10.xb2.qb)=0 v(xarray.xc10.xb3.q)={vdd} v(xarray.xc10.xb3.qb)=0
+ v(xarray.xc10.xb4.q)={vdd} v(xarray.xc10.xb4.qb)=0 v(xarray.xc10.xb5.q)={vdd} v(xarray.xc10.xb5.qb)=0 v(xarray.xc10.xb6.q)={vdd} v(xarray.xc10.xb6.qb)=0 v(xarray.xc10.xb7.q)={vdd} v(xarray.xc10.xb7.qb)=0
+ v(xarray.xc10.xb8.q)={vdd} v(xarray.xc10.xb8.qb)=0 v(xarray.xc10.xb9.q)={vdd} v(xarray.xc10.xb9.qb)=0 v(xarray.xc10.xb10.q)={vdd} v(xarray.xc10.xb10.qb)=0 v(xarray.xc10.xb11.q)={vdd} v(xarray.xc10.xb11.qb)=0
+ v(xarray.xc10.xb12.q)={vdd} v(xarray.xc10.xb12.qb)=0 v(xarray.xc10.xb13.q)={vdd} v(xarray.xc10.xb13.qb)=0 v(xarray.xc10.xb14.q)={vdd} v(xarray.xc10.xb14.qb)=0 v(xarray.xc10.xb15.q)={vdd} v(xarray.xc10.xb15.qb)=0
.ic v(xarray.xc11.xb0.q)={vdd} v(xarray.xc11.xb0.qb)=0 v(xarray.xc11.xb1.q)={vdd} v(xarray.xc11.xb1.qb)=0 v(xarray.xc11.xb2.q)={vdd} v(xarray.xc11.xb2.qb)=0 v(xarray.xc11.xb3.q)={vdd} v(xarray.xc11.xb3.qb)=0
+ v(xarray.xc11.xb4.q)={vdd} v(xarray.xc11.xb4.qb)=0 v(xarray.xc11.xb5.q)={vdd} v(xarray.xc11.xb5.qb)=0 v(xarray.xc11.xb6.q)={vdd} v(xarray.xc11.xb6.qb)=0 v(xarray.xc11.xb7.q)={vdd} v(xarray.xc11.xb7.qb)=0
+ v(xarray.xc11.xb8.q)={vdd} v(xarray.xc11.xb8.qb)=0 v(xarray.xc11.xb9.q)={vdd} v(xarray.xc11.xb9.qb)=0 v(xarray.xc11.xb10.q)={vdd} v(xarray.xc11.xb10.qb)=0 v(xarray.xc11.xb11.q)={vdd} v(xarray.xc11.xb11.qb)=0
+ v(xarray.xc11.xb12.q)={vdd} v(xarray.xc11.xb12.qb)=0 v(xarray.xc11.xb13.q)={vdd} v(xarray.xc11.xb13.qb)=0 v(xarray.xc11.xb14.q)={vdd} v(xarray.xc11.xb14.qb)=0 v(xarray.xc11.xb15.q)={vdd} v(xarray.xc11.xb15.qb)=0
.ic v(xarray.xc12.xb0.q)={vdd} v(xarray.xc12.xb0.qb)=0 v(xarray.xc12.xb1.q)={vdd} v(xarray.xc12.xb1.qb)=0 v(xarray.xc12.xb2.q)={vdd} v(xarray.xc12.xb2.qb)=0 v(xarray.xc12.xb3.q)={vdd} v(xarray.xc12.xb3.qb)=0
+ v(xarray.xc12.xb4.q)={vdd} v(xarray.xc12.xb4.qb)=0 v(xarray.xc12.xb5.q)={vdd} v(xarray.xc12.xb5.qb)=0 v(xarray.xc12.xb6.q)={vdd} v(xarray.xc12.xb6.qb)=0 v(xarray.xc12.xb7.q)={vdd} v(xarray.xc12.xb7.qb)=0
+ v(xarray.xc12.xb8.q)={vdd} v(xarray.xc12.xb8.qb)=0 v(xarray.xc12.xb9.q)={vdd} v(xarray.xc12.xb9.qb)=0 v(xarray.xc12.xb10.q)={vdd} v(xarray.xc12.xb10.qb)=0 v(xarray.xc12.xb11.q)={vdd} v(xarray.xc12.xb11.qb)=0
+ v(xarray.xc12.xb12.q)={vdd} v(xarray.xc12.xb12.qb)=0 v(xarray.xc12.xb13.q)={vdd} v(xarray.xc12.xb13.qb)=0 v(xarray.xc12.xb14.q)={vdd} v(xarray.xc12.xb14.qb)=0 v(xarray.xc12.xb15.q)={vdd} v(xarray.xc12.xb15.qb)=0
.ic v(xarray.xc13.xb0.q)={vdd} v(xarray.xc13.xb0.qb)=0 v(xarray.xc13.xb1.q)={vdd} v(xarray.xc13.xb1.qb)=0 v(xarray.xc13.xb2.q)={vdd} v(xarray.xc13.xb2.qb)=0 v(xarray.xc13.xb3.q)={vdd} v(xarray.xc13.xb3.qb)=0
+ v(xarray.xc13.xb4.q)={vdd} v(xarray.xc13.xb4.qb)=0 v(xarray.xc13.xb5.q)={vdd} v(xarray.xc13.xb5.qb)=0 v(xarray.xc13.xb6.q)={vdd} v(xarray.xc13.xb6.qb)=0 v(xarray.xc13.xb7.q)={vdd} v(xarray.xc13.xb7.qb)=0
+ v(xarray.xc13.xb8.q)={vdd} v(xarray.xc13.xb8.qb)=0 v(xarray.xc13.xb9.q)={vdd} v(xarray.xc13.xb9.qb)=0 v(xarray.xc13.xb10.q)={vdd} v(xarray.xc13.xb10.qb)=0 v(xarray.xc13.xb11.q)={vdd} v(xarray.xc13.xb11.qb)=0
+ v(xarray.xc13.xb12.q)={vdd} v(xarray.xc13.xb12.qb)=0 v(xarray.xc13.xb13.q)={vdd} v(xarray.xc13.xb13.qb)=0 v(xarray.xc13.xb14.q)={vdd} v(xarray.xc13.xb14.qb)=0 v(xarray.xc13.xb15.q)={vdd} v(xarray.xc13.xb15.qb)=0
.ic v(xarray.xc14.xb0.q)={vdd} v(xarray.xc14.xb0.qb)=0 v(xarray.xc14.xb1.q)={vdd} v(xarray.xc14.xb1.qb)=0 v(xarray.xc14.xb2.q)={vdd} v(xarray.xc14.xb2.qb)=0 v(xarray.xc14.xb3.q)={vdd} v(xarray.xc14.xb3.qb)=0
+ v(xarray.xc14.xb4.q)={vdd} v(xarray.xc14.xb4.qb)=0 v(xarray.xc14.xb5.q)={vdd} v(xarray.xc14.xb5.qb)=0 v(xarray.xc14.xb6.q)={vdd} v(xarray.xc14.xb6.qb)=0 v(xarray.xc14.xb7.q)={vdd} v(xarray.xc14.xb7.qb)=0
+ v(xarray.xc14.xb8.q)={vdd} v(xarray.xc14.xb8.qb)=0 v(xarray.xc14.xb9.q)={vdd} v(xarray.xc14.xb9.qb)=0 v(xarray.xc14.xb10.q)={vdd} v(xarray.xc14.xb10.qb)=0 v(xarray.xc14.xb11.q)={vdd} v(xarray.xc14.xb11.qb)=0
+ v(xarray.xc14.xb12.q)={vdd} v(xarray.xc14.xb12.qb)=0 v(xarray.xc14.xb13.q)={vdd} v(xarray.xc14.xb13.qb)=0 v(xarray.xc14.xb14.q)={vdd} v(xarray.xc14.xb14.qb)=0 v(xarray.xc14.xb15.q)={vdd} v(xarray.xc14.xb15.qb)=0
.ic v(xarray.xc15.xb0.q)={vdd} v(xarray.xc15.xb0.qb)=0 v(xarray.xc15.xb1.q)={vdd} v(xarray.xc15.xb1.qb)=0 v(xarray.xc15.xb2.q)={vdd} v(xarray.xc15.xb2.qb)=0 v(xarray.xc15.xb3.q)={vdd} v(xarray.xc15.xb3.qb)=0
+ v(xarray.xc15.xb4.q)={vdd} v(xarray.xc15.xb4.qb)=0 v(xarray.xc15.xb5.q)={vdd} v(xarray.xc15.xb5.qb)=0 v(xarray.xc15.xb6.q)={vdd} v(xarray.xc15.xb6.qb)=0 v(xarray.xc15.xb7.q)={vdd} v(xarray.xc15.xb7.qb)=0
+ v(xarray.xc15.xb8.q)={vdd} v(xarray.xc15.xb8.qb)=0 v(xarray.xc15.xb9.q)={vdd} v(xarray.xc15.xb9.qb)=0 v(xarray.xc15.xb10.q)={vdd} v(xarray.xc15.xb10.qb)=0 v(xarray.xc15.xb11.q)={vdd} v(xarray.xc15.xb11.qb)=0
+ v(xarray.xc15.xb12.q)={vdd} v(xarray.xc15.xb12.qb)=0 v(xarray.xc15.xb13.q)={vdd} v(xarray.xc15.xb13.qb)=0 v(xarray.xc15.xb14.q)={vdd} v(xarray.xc15.xb14.qb)=0 v(xarray.xc15.xb15.q)={vdd} v(xarray.xc15.xb15.qb)=0
.tran 5p 3n 0 10p
.save v(ren) v(rwl15) v(rbl15) v(q15)

* FIGURES
.meas tran t_ren when v(ren)={vdd/2} rise=1
.meas tran t_rwl when v(rwl15)={vdd/2} rise=1
.meas tran t_trip when v(rbl15)={0.57*vdd} fall=1
.meas tran rwl_delay_ns param='(t_rwl-t_ren)*1e9'
.meas tran rbl_fall_ns param='(t_trip-t_rwl)*1e9'

.control
set num_threads=1
.endc
.end
