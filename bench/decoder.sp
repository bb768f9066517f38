dav8t decoder: wordline delays, far-end returns and stray wordlines, loaded by the whole array
.include ../spice/dav8t_bitcell.spice
.include ../spice/dav8t_column.spice
.include ../spice/dav8t_array.spice
.include ../spice/dav8t_decoder.spice
.param vdd=1.2

* SUPPLIES
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}

* INPUT WAVEFORMS
* Address 3 under a write, then address 0 under a read, then 5, 10, 3 and 12
* with both enables low. Each address moves at least 1 ns after the return of
* the enable before it has fallen at ss.
va0 a0_src 0 pwl(0 0 1n 0 1.05n {vdd} 9n {vdd} 9.05n 0 16.5n 0 16.55n {vdd} 17.5n {vdd} 17.55n 0
+ 18.5n 0 18.55n {vdd} 19.5n {vdd} 19.55n 0)
va1 a1_src 0 pwl(0 0 1n 0 1.05n {vdd} 9n {vdd} 9.05n 0 17.5n 0 17.55n {vdd} 19.5n {vdd} 19.55n 0)
va2 a2_src 0 pwl(0 0 16.5n 0 16.55n {vdd} 17.5n {vdd} 17.55n 0
+ 19.5n 0 19.55n {vdd})
va3 a3_src 0 pwl(0 0 17.5n 0 17.55n {vdd} 18.5n {vdd} 18.55n 0
+ 19.5n 0 19.55n {vdd})
vwen wen_src 0 pwl(0 0 3n 0 3.05n {vdd} 7n {vdd} 7.05n 0)
vren ren_src 0 pwl(0 0 11n 0 11.05n {vdd} 15n {vdd} 15.05n 0)

* CONTROLLER OUTPUTS
xba0  a0  a0_src  vtb 0 sg13g2_buf_4
xba1  a1  a1_src  vtb 0 sg13g2_buf_4
xba2  a2  a2_src  vtb 0 sg13g2_buf_4
xba3  a3  a3_src  vtb 0 sg13g2_buf_4
xbren ren ren_src vtb 0 sg13g2_buf_4
xbwen wen wen_src vtb 0 sg13g2_buf_4

* WIRES TO THE CONTROLLER
* Same estimates as in the macro netlist, so that the pins see the edges they
* will see there.
cwren ren     0 12f
cwwen wen     0 5f
cwa0  a0      0 5f
cwa1  a1      0 5f
cwa2  a2      0 5f
cwa3  a3      0 5f
cwrf  ren_far 0 5f
cwwf  wen_far 0 5f

* DECODER
xdec a0 a1 a2 a3 ren wen
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ren_far wen_far vdd 0 dav8t_decoder

* LATCH-ENABLE LOADS
xlren ren_far_out ren_far vtb 0 sg13g2_inv_1
xlwen wen_far_out wen_far vtb 0 sg13g2_inv_1

* ARRAY
* The write bitlines hold a 0, as the write drivers do between writes, and
* each read bitline is held up through 5 kohm in place of its precharge
* device.
vwbl  wbl  0 0
vwblb wblb 0 {vdd}
vpre  pre  0 {vdd}
rpre0  pre rbl0  5k
rpre1  pre rbl1  5k
rpre2  pre rbl2  5k
rpre3  pre rbl3  5k
rpre4  pre rbl4  5k
rpre5  pre rbl5  5k
rpre6  pre rbl6  5k
rpre7  pre rbl7  5k
rpre8  pre rbl8  5k
rpre9  pre rbl9  5k
rpre10 pre rbl10 5k
rpre11 pre rbl11 5k
rpre12 pre rbl12 5k
rpre13 pre rbl13 5k
rpre14 pre rbl14 5k
rpre15 pre rbl15 5k

xarray wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+ wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 dav8t_array

* INITIAL DATA
* Every cell starts at q = 1. Left to the operating point, all 256 cells sit
* at their metastable point. The write of row 3 then flips its cells, and
* the read of row 0 discharges every read bitline.
.ic v(xarray.xc0.xb0.q)={vdd} v(xarray.xc0.xb1.q)={vdd} v(xarray.xc0.xb2.q)={vdd} v(xarray.xc0.xb3.q)={vdd} v(xarray.xc0.xb4.q)={vdd} v(xarray.xc0.xb5.q)={vdd} v(xarray.xc0.xb6.q)={vdd} v(xarray.xc0.xb7.q)={vdd}
+ v(xarray.xc0.xb8.q)={vdd} v(xarray.xc0.xb9.q)={vdd} v(xarray.xc0.xb10.q)={vdd} v(xarray.xc0.xb11.q)={vdd} v(xarray.xc0.xb12.q)={vdd} v(xarray.xc0.xb13.q)={vdd} v(xarray.xc0.xb14.q)={vdd} v(xarray.xc0.xb15.q)={vdd}
.ic v(xarray.xc1.xb0.q)={vdd} v(xarray.xc1.xb1.q)={vdd} v(xarray.xc1.xb2.q)={vdd} v(xarray.xc1.xb3.q)={vdd} v(xarray.xc1.xb4.q)={vdd} v(xarray.xc1.xb5.q)={vdd} v(xarray.xc1.xb6.q)={vdd} v(xarray.xc1.xb7.q)={vdd}
+ v(xarray.xc1.xb8.q)={vdd} v(xarray.xc1.xb9.q)={vdd} v(xarray.xc1.xb10.q)={vdd} v(xarray.xc1.xb11.q)={vdd} v(xarray.xc1.xb12.q)={vdd} v(xarray.xc1.xb13.q)={vdd} v(xarray.xc1.xb14.q)={vdd} v(xarray.xc1.xb15.q)={vdd}
.ic v(xarray.xc2.xb0.q)={vdd} v(xarray.xc2.xb1.q)={vdd} v(xarray.xc2.xb2.q)={vdd} v(xarray.xc2.xb3.q)={vdd} v(xarray.xc2.xb4.q)={vdd} v(xarray.xc2.xb5.q)={vdd} v(xarray.xc2.xb6.q)={vdd} v(xarray.xc2.xb7.q)={vdd}
+ v(xarray.xc2.xb8.q)={vdd} v(xarray.xc2.xb9.q)={vdd} v(xarray.xc2.xb10.q)={vdd} v(xarray.xc2.xb11.q)={vdd} v(xarray.xc2.xb12.q)={vdd} v(xarray.xc2.xb13.q)={vdd} v(xarray.xc2.xb14.q)={vdd} v(xarray.xc2.xb15.q)={vdd}
.ic v(xarray.xc3.xb0.q)={vdd} v(xarray.xc3.xb1.q)={vdd} v(xarray.xc3.xb2.q)={vdd} v(xarray.xc3.xb3.q)={vdd} v(xarray.xc3.xb4.q)={vdd} v(xarray.xc3.xb5.q)={vdd} v(xarray.xc3.xb6.q)={vdd} v(xarray.xc3.xb7.q)={vdd}
+ v(xarray.xc3.xb8.q)={vdd} v(xarray.xc3.xb9.q)={vdd} v(xarray.xc3.xb10.q)={vdd} v(xarray.xc3.xb11.q)={vdd} v(xarray.xc3.xb12.q)={vdd} v(xarray.xc3.xb13.q)={vdd} v(xarray.xc3.xb14.q)={vdd} v(xarray.xc3.xb15.q)={vdd}
.ic v(xarray.xc4.xb0.q)={vdd} v(xarray.xc4.xb1.q)={vdd} v(xarray.xc4.xb2.q)={vdd} v(xarray.xc4.xb3.q)={vdd} v(xarray.xc4.xb4.q)={vdd} v(xarray.xc4.xb5.q)={vdd} v(xarray.xc4.xb6.q)={vdd} v(xarray.xc4.xb7.q)={vdd}
+ v(xarray.xc4.xb8.q)={vdd} v(xarray.xc4.xb9.q)={vdd} v(xarray.xc4.xb10.q)={vdd} v(xarray.xc4.xb11.q)={vdd} v(xarray.xc4.xb12.q)={vdd} v(xarray.xc4.xb13.q)={vdd} v(xarray.xc4.xb14.q)={vdd} v(xarray.xc4.xb15.q)={vdd}
.ic v(xarray.xc5.xb0.q)={vdd} v(xarray.xc5.xb1.q)={vdd} v(xarray.xc5.xb2.q)={vdd} v(xarray.xc5.xb3.q)={vdd} v(xarray.xc5.xb4.q)={vdd} v(xarray.xc5.xb5.q)={vdd} v(xarray.xc5.xb6.q)={vdd} v(xarray.xc5.xb7.q)={vdd}
+ v(xarray.xc5.xb8.q)={vdd} v(xarray.xc5.xb9.q)={vdd} v(xarray.xc5.xb10.q)={vdd} v(xarray.xc5.xb11.q)={vdd} v(xarray.xc5.xb12.q)={vdd} v(xarray.xc5.xb13.q)={vdd} v(xarray.xc5.xb14.q)={vdd} v(xarray.xc5.xb15.q)={vdd}
.ic v(xarray.xc6.xb0.q)={vdd} v(xarray.xc6.xb1.q)={vdd} v(xarray.xc6.xb2.q)={vdd} v(xarray.xc6.xb3.q)={vdd} v(xarray.xc6.xb4.q)={vdd} v(xarray.xc6.xb5.q)={vdd} v(xarray.xc6.xb6.q)={vdd} v(xarray.xc6.xb7.q)={vdd}
+ v(xarray.xc6.xb8.q)={vdd} v(xarray.xc6.xb9.q)={vdd} v(xarray.xc6.xb10.q)={vdd} v(xarray.xc6.xb11.q)={vdd} v(xarray.xc6.xb12.q)={vdd} v(xarray.xc6.xb13.q)={vdd} v(xarray.xc6.xb14.q)={vdd} v(xarray.xc6.xb15.q)={vdd}
.ic v(xarray.xc7.xb0.q)={vdd} v(xarray.xc7.xb1.q)={vdd} v(xarray.xc7.xb2.q)={vdd} v(xarray.xc7.xb3.q)={vdd} v(xarray.xc7.xb4.q)={vdd} v(xarray.xc7.xb5.q)={vdd} v(xarray.xc7.xb6.q)={vdd} v(xarray.xc7.xb7.q)={vdd}
+ v(xarray.xc7.xb8.q)={vdd} v(xarray.xc7.xb9.q)={vdd} v(xarray.xc7.xb10.q)={vdd} v(xarray.xc7.xb11.q)={vdd} v(xarray.xc7.xb12.q)={vdd} v(xarray.xc7.xb13.q)={vdd} v(xarray.xc7.xb14.q)={vdd} v(xarray.xc7.xb15.q)={vdd}
.ic v(xarray.xc8.xb0.q)={vdd} v(xarray.xc8.xb1.q)={vdd} v(xarray.xc8.xb2.q)={vdd} v(xarray.xc8.xb3.q)={vdd} v(xarray.xc8.xb4.q)={vdd} v(xarray.xc8.xb5.q)={vdd} v(xarray.xc8.xb6.q)={vdd} v(xarray.xc8.xb7.q)={vdd}
+ v(xarray.xc8.xb8.q)={vdd} v(xarray.xc8.xb9.q)={vdd} v(xarray.xc8.xb10.q)={vdd} v(xarray.xc8.xb11.q)={vdd} v(xarray.xc8.xb12.q)={vdd} v(xarray.xc8.xb13.q)={vdd} v(xarray.xc8.xb14.q)={vdd} v(xarray.xc8.xb15.q)={vdd}
.ic v(xarray.xc9.xb0.q)={vdd} v(xarray.xc9.xb1.q)={vdd} v(xarray.xc9.xb2.q)={vdd} v(xarray.xc9.xb3.q)={vdd} v(xarray.xc9.xb4.q)={vdd} v(xarray.xc9.xb5.q)={vdd} v(xarray.xc9.xb6.q)={vdd} v(xarray.xc9.xb7.q)={vdd}
+ v(xarray.xc9.xb8.q)={vdd} v(xarray.xc9.xb9.q)={vdd} v(xarray.xc9.xb10.q)={vdd} v(xarray.xc9.xb11.q)={vdd} v(xarray.xc9.xb12.q)={vdd} v(xarray.xc9.xb13.q)={vdd} v(xarray.xc9.xb14.q)={vdd} v(xarray.xc9.xb15.q)={vdd}
.ic v(xarray.xc10.xb0.q)={vdd} v(xarray.xc10.xb1.q)={vdd} v(xarray.xc10.xb2.q)={vdd} v(xarray.xc10.xb3.q)={vdd} v(xarray.xc10.xb4.q)={vdd} v(xarray.xc10.xb5.q)={vdd} v(xarray.xc10.xb6.q)={vdd} v(xarray.xc10.xb7.q)={vdd}
+ v(xarray.xc10.xb8.q)={vdd} v(xarray.xc10.xb9.q)={vdd} v(xarray.xc10.xb10.q)={vdd} v(xarray.xc10.xb11.q)={vdd} v(xarray.xc10.xb12.q)={vdd} v(xarray.xc10.xb13.q)={vdd} v(xarray.xc10.xb14.q)={vdd} v(xarray.xc10.xb15.q)={vdd}
.ic v(xarray.xc11.xb0.q)={vdd} v(xarray.xc11.xb1.q)={vdd} v(xarray.xc11.xb2.q)={vdd} v(xarray.xc11.xb3.q)={vdd} v(xarray.xc11.xb4.q)={vdd} v(xarray.xc11.xb5.q)={vdd} v(xarray.xc11.xb6.q)={vdd} v(xarray.xc11.xb7.q)={vdd}
+ v(xarray.xc11.xb8.q)={vdd} v(xarray.xc11.xb9.q)={vdd} v(xarray.xc11.xb10.q)={vdd} v(xarray.xc11.xb11.q)={vdd} v(xarray.xc11.xb12.q)={vdd} v(xarray.xc11.xb13.q)={vdd} v(xarray.xc11.xb14.q)={vdd} v(xarray.xc11.xb15.q)={vdd}
.ic v(xarray.xc12.xb0.q)={vdd} v(xarray.xc12.xb1.q)={vdd} v(xarray.xc12.xb2.q)={vdd} v(xarray.xc12.xb3.q)={vdd} v(xarray.xc12.xb4.q)={vdd} v(xarray.xc12.xb5.q)={vdd} v(xarray.xc12.xb6.q)={vdd} v(xarray.xc12.xb7.q)={vdd}
+ v(xarray.xc12.xb8.q)={vdd} v(xarray.xc12.xb9.q)={vdd} v(xarray.xc12.xb10.q)={vdd} v(xarray.xc12.xb11.q)={vdd} v(xarray.xc12.xb12.q)={vdd} v(xarray.xc12.xb13.q)={vdd} v(xarray.xc12.xb14.q)={vdd} v(xarray.xc12.xb15.q)={vdd}
.ic v(xarray.xc13.xb0.q)={vdd} v(xarray.xc13.xb1.q)={vdd} v(xarray.xc13.xb2.q)={vdd} v(xarray.xc13.xb3.q)={vdd} v(xarray.xc13.xb4.q)={vdd} v(xarray.xc13.xb5.q)={vdd} v(xarray.xc13.xb6.q)={vdd} v(xarray.xc13.xb7.q)={vdd}
+ v(xarray.xc13.xb8.q)={vdd} v(xarray.xc13.xb9.q)={vdd} v(xarray.xc13.xb10.q)={vdd} v(xarray.xc13.xb11.q)={vdd} v(xarray.xc13.xb12.q)={vdd} v(xarray.xc13.xb13.q)={vdd} v(xarray.xc13.xb14.q)={vdd} v(xarray.xc13.xb15.q)={vdd}
.ic v(xarray.xc14.xb0.q)={vdd} v(xarray.xc14.xb1.q)={vdd} v(xarray.xc14.xb2.q)={vdd} v(xarray.xc14.xb3.q)={vdd} v(xarray.xc14.xb4.q)={vdd} v(xarray.xc14.xb5.q)={vdd} v(xarray.xc14.xb6.q)={vdd} v(xarray.xc14.xb7.q)={vdd}
+ v(xarray.xc14.xb8.q)={vdd} v(xarray.xc14.xb9.q)={vdd} v(xarray.xc14.xb10.q)={vdd} v(xarray.xc14.xb11.q)={vdd} v(xarray.xc14.xb12.q)={vdd} v(xarray.xc14.xb13.q)={vdd} v(xarray.xc14.xb14.q)={vdd} v(xarray.xc14.xb15.q)={vdd}
.ic v(xarray.xc15.xb0.q)={vdd} v(xarray.xc15.xb1.q)={vdd} v(xarray.xc15.xb2.q)={vdd} v(xarray.xc15.xb3.q)={vdd} v(xarray.xc15.xb4.q)={vdd} v(xarray.xc15.xb5.q)={vdd} v(xarray.xc15.xb6.q)={vdd} v(xarray.xc15.xb7.q)={vdd}
+ v(xarray.xc15.xb8.q)={vdd} v(xarray.xc15.xb9.q)={vdd} v(xarray.xc15.xb10.q)={vdd} v(xarray.xc15.xb11.q)={vdd} v(xarray.xc15.xb12.q)={vdd} v(xarray.xc15.xb13.q)={vdd} v(xarray.xc15.xb14.q)={vdd} v(xarray.xc15.xb15.q)={vdd}

* KLU because the sparse solver spends most of the run factoring the array.
.option klu
.tran 5p 21n 0 20p
.save v(ren) v(wen) v(ren_far) v(wen_far)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
.save v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
.save v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)

* WORDLINE DELAYS
.meas tran wwl_delay_s trig v(wen) val={vdd/2} rise=1 targ v(wwl3) val={vdd/2} rise=1
.meas tran wwl_fall_s  trig v(wen) val={vdd/2} fall=1 targ v(wwl3) val={vdd/2} fall=1
.meas tran rwl_delay_s trig v(ren) val={vdd/2} rise=1 targ v(rwl0) val={vdd/2} rise=1
.meas tran rwl_fall_s  trig v(ren) val={vdd/2} fall=1 targ v(rwl0) val={vdd/2} fall=1
.meas tran rwl_delay_ns param='rwl_delay_s*1e9'
.meas tran wwl_delay_ns param='wwl_delay_s*1e9'
.meas tran rwl_fall_ns  param='rwl_fall_s*1e9'
.meas tran wwl_fall_ns  param='wwl_fall_s*1e9'

* FAR-END RETURNS
.meas tran ren_far_lag_s trig v(rwl0)  val={vdd/2} fall=1 targ v(ren_far) val={vdd/2} fall=1
.meas tran wen_far_lag_s trig v(wwl3) val={vdd/2} fall=1 targ v(wen_far) val={vdd/2} fall=1
.meas tran ren_far_lag_ns param='ren_far_lag_s*1e9'
.meas tran wen_far_lag_ns param='wen_far_lag_s*1e9'

* STRAY WORDLINES
* Every wordline except RWL0 and WWL3, over the whole run. WWL4 is the
* drawn neighbour of WWL3 on Metal4.
.meas tran peak_rwl1  max v(rwl1)
.meas tran peak_rwl2  max v(rwl2)
.meas tran peak_rwl3  max v(rwl3)
.meas tran peak_rwl4  max v(rwl4)
.meas tran peak_rwl5  max v(rwl5)
.meas tran peak_rwl6  max v(rwl6)
.meas tran peak_rwl7  max v(rwl7)
.meas tran peak_rwl8  max v(rwl8)
.meas tran peak_rwl9  max v(rwl9)
.meas tran peak_rwl10 max v(rwl10)
.meas tran peak_rwl11 max v(rwl11)
.meas tran peak_rwl12 max v(rwl12)
.meas tran peak_rwl13 max v(rwl13)
.meas tran peak_rwl14 max v(rwl14)
.meas tran peak_rwl15 max v(rwl15)
.meas tran peak_wwl0  max v(wwl0)
.meas tran peak_wwl1  max v(wwl1)
.meas tran peak_wwl2  max v(wwl2)
.meas tran peak_wwl15 max v(wwl15)
.meas tran peak_wwl4  max v(wwl4)
.meas tran peak_wwl5  max v(wwl5)
.meas tran peak_wwl6  max v(wwl6)
.meas tran peak_wwl7  max v(wwl7)
.meas tran peak_wwl8  max v(wwl8)
.meas tran peak_wwl9  max v(wwl9)
.meas tran peak_wwl10 max v(wwl10)
.meas tran peak_wwl11 max v(wwl11)
.meas tran peak_wwl12 max v(wwl12)
.meas tran peak_wwl13 max v(wwl13)
.meas tran peak_wwl14 max v(wwl14)
.meas tran peak_read_a  param='max(max(max(peak_rwl1, peak_rwl2), max(peak_rwl3, peak_rwl4)), max(max(peak_rwl5, peak_rwl6), max(peak_rwl7, peak_rwl8)))'
.meas tran peak_read_b  param='max(max(max(peak_rwl9, peak_rwl10), max(peak_rwl11, peak_rwl12)), max(max(peak_rwl13, peak_rwl14), peak_rwl15))'
.meas tran peak_write_a param='max(max(max(peak_wwl0, peak_wwl1), max(peak_wwl2, peak_wwl15)), max(max(peak_wwl4, peak_wwl5), max(peak_wwl6, peak_wwl7)))'
.meas tran peak_write_b param='max(max(max(peak_wwl8, peak_wwl9), max(peak_wwl10, peak_wwl11)), max(max(peak_wwl12, peak_wwl13), peak_wwl14))'
.meas tran stray_wordline_mv param='1000*max(max(peak_read_a, peak_read_b), max(peak_write_a, peak_write_b))'

* The batch run does the .tran itself. A run command here would repeat it.
.control
set num_threads=1
.endc
.end
