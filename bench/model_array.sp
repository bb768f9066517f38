dav8t model_array: wordline delays, energy and standby current of the decoder, array and periphery
* The corner, the cells and the stored words of the array are included
* ahead of this deck by python3 -m dav8t.model. Word 15 and word 10 hold
* ones and every other word holds zeros.

* SUPPLIES
* The testbench buffers and loads have their own supply, so vdd carries the
* decoder, array, precharge, senses and write drivers alone.
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}

* CONTROLLER OUTPUTS
* Read word 15, write ones into word 5, read word 10. Each enable is high
* for 1 ns, and the address and data move in the low phase before it.
* Standby current is taken from the operating point before the first read.
vren ren_src 0 pwl(0 0 0.8n 0 0.85n {vdd} 1.8n {vdd} 1.85n 0 5.2n 0 5.25n {vdd} 6.2n {vdd} 6.25n 0)
vwen wen_src 0 pwl(0 0 3.0n 0 3.05n {vdd} 4.0n {vdd} 4.05n 0)
va0 a0_src 0 pwl(0 {vdd} 4.4n {vdd} 4.45n 0)
va1 a1_src 0 pwl(0 {vdd} 2.2n {vdd} 2.25n 0 4.4n 0 4.45n {vdd})
va2 a2_src 0 pwl(0 {vdd} 4.4n {vdd} 4.45n 0)
va3 a3_src 0 pwl(0 {vdd} 2.2n {vdd} 2.25n 0 4.4n 0 4.45n {vdd})
vwd wd_src 0 pwl(0 0 2.2n 0 2.25n {vdd})
xbren ren_in ren_src vtb 0 sg13g2_buf_4
xdren ren ren_in vtb 0 sg13g2_buf_8   ; as the controller's ren driver
xbwen wen wen_src vtb 0 sg13g2_buf_4
xba0 addr0 a0_src vtb 0 sg13g2_buf_4
xba1 addr1 a1_src vtb 0 sg13g2_buf_4
xba2 addr2 a2_src vtb 0 sg13g2_buf_4
xba3 addr3 a3_src vtb 0 sg13g2_buf_4
xbwd wdata wd_src vtb 0 sg13g2_buf_8   ; all 16 write drivers

* WIRES FROM THE CONTROLLER
cwren  ren     0 12f
cwwen  wen     0 5f
cwrenf ren_far 0 5f
cwwenf wen_far 0 5f
cwa0   addr0   0 5f
cwa1   addr1   0 5f
cwa2   addr2   0 5f
cwa3   addr3   0 5f
cwwd   wdata   0 80f   ; 16 lines of 5 fF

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
xpre ren ren_far rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdd 0 dav8t_precharge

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

.save v(ren) v(wen) v(rwl15) v(rwl10) v(wwl5) i(vdd) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
set num_threads=1
tran 5p 7.8n 0 50p
set filetype=ascii
write model_array.raw v(ren) v(wen) v(rwl15) v(rwl10) v(wwl5) i(vdd) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
