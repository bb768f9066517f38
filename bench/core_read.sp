dav8t core_read: ren to the last Q through the extracted core, a read of ones in every column after a read of zeros
.include ../spice/dav8t_bitcell.spice
.include ../spice/dav8t_column.spice
.include ../spice/dav8t_array.spice
.include ../spice/dav8t_decoder.spice
.include ../spice/dav8t_precharge.spice
.include ../spice/dav8t_sense.spice
.include ../spice/dav8t_write_driver.spice
.include ../spice/dav8t_core.spice
.param vdd=1.2

* SUPPLIES
* The testbench buffers and loads have their own supply.
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}

* INPUTS
* Word 0 is read from 1 ns to 3 ns. The address moves to 15 in the low
* phase, 300 ps after ren falls, and word 15 is read from 5 ns.
vaddr_src addr_src 0 pwl(0 0 3.3n 0 3.35n {vdd})
vren_src ren_src 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd})
vlow_src low_src 0 0
xba0   a0   addr_src vtb 0 sg13g2_buf_4
xba1   a1   addr_src vtb 0 sg13g2_buf_4
xba2   a2   addr_src vtb 0 sg13g2_buf_4
xba3   a3   addr_src vtb 0 sg13g2_buf_4
xbren  ren  ren_src  vtb 0 sg13g2_buf_4
xbwen  wen  low_src  vtb 0 sg13g2_buf_4
* The write data is held low, as the drivers hold the write bitlines between writes.
xbwd0  wd0   low_src vtb 0 sg13g2_buf_4
xbwd1  wd1   low_src vtb 0 sg13g2_buf_4
xbwd2  wd2   low_src vtb 0 sg13g2_buf_4
xbwd3  wd3   low_src vtb 0 sg13g2_buf_4
xbwd4  wd4   low_src vtb 0 sg13g2_buf_4
xbwd5  wd5   low_src vtb 0 sg13g2_buf_4
xbwd6  wd6   low_src vtb 0 sg13g2_buf_4
xbwd7  wd7   low_src vtb 0 sg13g2_buf_4
xbwd8  wd8   low_src vtb 0 sg13g2_buf_4
xbwd9  wd9   low_src vtb 0 sg13g2_buf_4
xbwd10 wd10  low_src vtb 0 sg13g2_buf_4
xbwd11 wd11  low_src vtb 0 sg13g2_buf_4
xbwd12 wd12  low_src vtb 0 sg13g2_buf_4
xbwd13 wd13  low_src vtb 0 sg13g2_buf_4
xbwd14 wd14  low_src vtb 0 sg13g2_buf_4
xbwd15 wd15  low_src vtb 0 sg13g2_buf_4

* CORE
xcore a0 a1 a2 a3 ren wen ren_far wen_far
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 dav8t_core

* LOADS
* The far-end returns feed the controller's enable latches.
xlren ren_far_out ren_far vtb 0 sg13g2_inv_1
xlwen wen_far_out wen_far vtb 0 sg13g2_inv_1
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
* Word 15 holds ones and every other word zeros, so every column reads 0
* and then 1, past 15 unselected ports that hold 0.
.ic v(xcore.xarray_xc0_xb0_q)=0 v(xcore.xarray_xc0_xb0_qb)={vdd} v(xcore.xarray_xc0_xb1_q)=0 v(xcore.xarray_xc0_xb1_qb)={vdd} v(xcore.xarray_xc0_xb2_q)=0 v(xcore.xarray_xc0_xb2_qb)={vdd} v(xcore.xarray_xc0_xb3_q)=0 v(xcore.xarray_xc0_xb3_qb)={vdd}
+ v(xcore.xarray_xc0_xb4_q)=0 v(xcore.xarray_xc0_xb4_qb)={vdd} v(xcore.xarray_xc0_xb5_q)=0 v(xcore.xarray_xc0_xb5_qb)={vdd} v(xcore.xarray_xc0_xb6_q)=0 v(xcore.xarray_xc0_xb6_qb)={vdd} v(xcore.xarray_xc0_xb7_q)=0 v(xcore.xarray_xc0_xb7_qb)={vdd}
+ v(xcore.xarray_xc0_xb8_q)=0 v(xcore.xarray_xc0_xb8_qb)={vdd} v(xcore.xarray_xc0_xb9_q)=0 v(xcore.xarray_xc0_xb9_qb)={vdd} v(xcore.xarray_xc0_xb10_q)=0 v(xcore.xarray_xc0_xb10_qb)={vdd} v(xcore.xarray_xc0_xb11_q)=0 v(xcore.xarray_xc0_xb11_qb)={vdd}
+ v(xcore.xarray_xc0_xb12_q)=0 v(xcore.xarray_xc0_xb12_qb)={vdd} v(xcore.xarray_xc0_xb13_q)=0 v(xcore.xarray_xc0_xb13_qb)={vdd} v(xcore.xarray_xc0_xb14_q)=0 v(xcore.xarray_xc0_xb14_qb)={vdd} v(xcore.xarray_xc0_xb15_q)={vdd} v(xcore.xarray_xc0_xb15_qb)=0
.ic v(xcore.xarray_xc1_xb0_q)=0 v(xcore.xarray_xc1_xb0_qb)={vdd} v(xcore.xarray_xc1_xb1_q)=0 v(xcore.xarray_xc1_xb1_qb)={vdd} v(xcore.xarray_xc1_xb2_q)=0 v(xcore.xarray_xc1_xb2_qb)={vdd} v(xcore.xarray_xc1_xb3_q)=0 v(xcore.xarray_xc1_xb3_qb)={vdd}
+ v(xcore.xarray_xc1_xb4_q)=0 v(xcore.xarray_xc1_xb4_qb)={vdd} v(xcore.xarray_xc1_xb5_q)=0 v(xcore.xarray_xc1_xb5_qb)={vdd} v(xcore.xarray_xc1_xb6_q)=0 v(xcore.xarray_xc1_xb6_qb)={vdd} v(xcore.xarray_xc1_xb7_q)=0 v(xcore.xarray_xc1_xb7_qb)={vdd}
+ v(xcore.xarray_xc1_xb8_q)=0 v(xcore.xarray_xc1_xb8_qb)={vdd} v(xcore.xarray_xc1_xb9_q)=0 v(xcore.xarray_xc1_xb9_qb)={vdd} v(xcore.xarray_xc1_xb10_q)=0 v(xcore.xarray_xc1_xb10_qb)={vdd} v(xcore.xarray_xc1_xb11_q)=0 v(xcore.xarray_xc1_xb11_qb)={vdd}
+ v(xcore.xarray_xc1_xb12_q)=0 v(xcore.xarray_xc1_xb12_qb)={vdd} v(xcore.xarray_xc1_xb13_q)=0 v(xcore.xarray_xc1_xb13_qb)={vdd} v(xcore.xarray_xc1_xb14_q)=0 v(xcore.xarray_xc1_xb14_qb)={vdd} v(xcore.xarray_xc1_xb15_q)={vdd} v(xcore.xarray_xc1_xb15_qb)=0
.ic v(xcore.xarray_xc2_xb0_q)=0 v(xcore.xarray_xc2_xb0_qb)={vdd} v(xcore.xarray_xc2_xb1_q)=0 v(xcore.xarray_xc2_xb1_qb)={vdd} v(xcore.xarray_xc2_xb2_q)=0 v(xcore.xarray_xc2_xb2_qb)={vdd} v(xcore.xarray_xc2_xb3_q)=0 v(xcore.xarray_xc2_xb3_qb)={vdd}
+ v(xcore.xarray_xc2_xb4_q)=0 v(xcore.xarray_xc2_xb4_qb)={vdd} v(xcore.xarray_xc2_xb5_q)=0 v(xcore.xarray_xc2_xb5_qb)={vdd} v(xcore.xarray_xc2_xb6_q)=0 v(xcore.xarray_xc2_xb6_qb)={vdd} v(xcore.xarray_xc2_xb7_q)=0 v(xcore.xarray_xc2_xb7_qb)={vdd}
+ v(xcore.xarray_xc2_xb8_q)=0 v(xcore.xarray_xc2_xb8_qb)={vdd} v(xcore.xarray_xc2_xb9_q)=0 v(xcore.xarray_xc2_xb9_qb)={vdd} v(xcore.xarray_xc2_xb10_q)=0 v(xcore.xarray_xc2_xb10_qb)={vdd} v(xcore.xarray_xc2_xb11_q)=0 v(xcore.xarray_xc2_xb11_qb)={vdd}
+ v(xcore.xarray_xc2_xb12_q)=0 v(xcore.xarray_xc2_xb12_qb)={vdd} v(xcore.xarray_xc2_xb13_q)=0 v(xcore.xarray_xc2_xb13_qb)={vdd} v(xcore.xarray_xc2_xb14_q)=0 v(xcore.xarray_xc2_xb14_qb)={vdd} v(xcore.xarray_xc2_xb15_q)={vdd} v(xcore.xarray_xc2_xb15_qb)=0
.ic v(xcore.xarray_xc3_xb0_q)=0 v(xcore.xarray_xc3_xb0_qb)={vdd} v(xcore.xarray_xc3_xb1_q)=0 v(xcore.xarray_xc3_xb1_qb)={vdd} v(xcore.xarray_xc3_xb2_q)=0 v(xcore.xarray_xc3_xb2_qb)={vdd} v(xcore.xarray_xc3_xb3_q)=0 v(xcore.xarray_xc3_xb3_qb)={vdd}
+ v(xcore.xarray_xc3_xb4_q)=0 v(xcore.xarray_xc3_xb4_qb)={vdd} v(xcore.xarray_xc3_xb5_q)=0 v(xcore.xarray_xc3_xb5_qb)={vdd} v(xcore.xarray_xc3_xb6_q)=0 v(xcore.xarray_xc3_xb6_qb)={vdd} v(xcore.xarray_xc3_xb7_q)=0 v(xcore.xarray_xc3_xb7_qb)={vdd}
+ v(xcore.xarray_xc3_xb8_q)=0 v(xcore.xarray_xc3_xb8_qb)={vdd} v(xcore.xarray_xc3_xb9_q)=0 v(xcore.xarray_xc3_xb9_qb)={vdd} v(xcore.xarray_xc3_xb10_q)=0 v(xcore.xarray_xc3_xb10_qb)={vdd} v(xcore.xarray_xc3_xb11_q)=0 v(xcore.xarray_xc3_xb11_qb)={vdd}
+ v(xcore.xarray_xc3_xb12_q)=0 v(xcore.xarray_xc3_xb12_qb)={vdd} v(xcore.xarray_xc3_xb13_q)=0 v(xcore.xarray_xc3_xb13_qb)={vdd} v(xcore.xarray_xc3_xb14_q)=0 v(xcore.xarray_xc3_xb14_qb)={vdd} v(xcore.xarray_xc3_xb15_q)={vdd} v(xcore.xarray_xc3_xb15_qb)=0
.ic v(xcore.xarray_xc4_xb0_q)=0 v(xcore.xarray_xc4_xb0_qb)={vdd} v(xcore.xarray_xc4_xb1_q)=0 v(xcore.xarray_xc4_xb1_qb)={vdd} v(xcore.xarray_xc4_xb2_q)=0 v(xcore.xarray_xc4_xb2_qb)={vdd} v(xcore.xarray_xc4_xb3_q)=0 v(xcore.xarray_xc4_xb3_qb)={vdd}
+ v(xcore.xarray_xc4_xb4_q)=0 v(xcore.xarray_xc4_xb4_qb)={vdd} v(xcore.xarray_xc4_xb5_q)=0 v(xcore.xarray_xc4_xb5_qb)={vdd} v(xcore.xarray_xc4_xb6_q)=0 v(xcore.xarray_xc4_xb6_qb)={vdd} v(xcore.xarray_xc4_xb7_q)=0 v(xcore.xarray_xc4_xb7_qb)={vdd}
+ v(xcore.xarray_xc4_xb8_q)=0 v(xcore.xarray_xc4_xb8_qb)={vdd} v(xcore.xarray_xc4_xb9_q)=0 v(xcore.xarray_xc4_xb9_qb)={vdd} v(xcore.xarray_xc4_xb10_q)=0 v(xcore.xarray_xc4_xb10_qb)={vdd} v(xcore.xarray_xc4_xb11_q)=0 v(xcore.xarray_xc4_xb11_qb)={vdd}
+ v(xcore.xarray_xc4_xb12_q)=0 v(xcore.xarray_xc4_xb12_qb)={vdd} v(xcore.xarray_xc4_xb13_q)=0 v(xcore.xarray_xc4_xb13_qb)={vdd} v(xcore.xarray_xc4_xb14_q)=0 v(xcore.xarray_xc4_xb14_qb)={vdd} v(xcore.xarray_xc4_xb15_q)={vdd} v(xcore.xarray_xc4_xb15_qb)=0
.ic v(xcore.xarray_xc5_xb0_q)=0 v(xcore.xarray_xc5_xb0_qb)={vdd} v(xcore.xarray_xc5_xb1_q)=0 v(xcore.xarray_xc5_xb1_qb)={vdd} v(xcore.xarray_xc5_xb2_q)=0 v(xcore.xarray_xc5_xb2_qb)={vdd} v(xcore.xarray_xc5_xb3_q)=0 v(xcore.xarray_xc5_xb3_qb)={vdd}
+ v(xcore.xarray_xc5_xb4_q)=0 v(xcore.xarray_xc5_xb4_qb)={vdd} v(xcore.xarray_xc5_xb5_q)=0 v(xcore.xarray_xc5_xb5_qb)={vdd} v(xcore.xarray_xc5_xb6_q)=0 v(xcore.xarray_xc5_xb6_qb)={vdd} v(xcore.xarray_xc5_xb7_q)=0 v(xcore.xarray_xc5_xb7_qb)={vdd}
+ v(xcore.xarray_xc5_xb8_q)=0 v(xcore.xarray_xc5_xb8_qb)={vdd} v(xcore.xarray_xc5_xb9_q)=0 v(xcore.xarray_xc5_xb9_qb)={vdd} v(xcore.xarray_xc5_xb10_q)=0 v(xcore.xarray_xc5_xb10_qb)={vdd} v(xcore.xarray_xc5_xb11_q)=0 v(xcore.xarray_xc5_xb11_qb)={vdd}
+ v(xcore.xarray_xc5_xb12_q)=0 v(xcore.xarray_xc5_xb12_qb)={vdd} v(xcore.xarray_xc5_xb13_q)=0 v(xcore.xarray_xc5_xb13_qb)={vdd} v(xcore.xarray_xc5_xb14_q)=0 v(xcore.xarray_xc5_xb14_qb)={vdd} v(xcore.xarray_xc5_xb15_q)={vdd} v(xcore.xarray_xc5_xb15_qb)=0
.ic v(xcore.xarray_xc6_xb0_q)=0 v(xcore.xarray_xc6_xb0_qb)={vdd} v(xcore.xarray_xc6_xb1_q)=0 v(xcore.xarray_xc6_xb1_qb)={vdd} v(xcore.xarray_xc6_xb2_q)=0 v(xcore.xarray_xc6_xb2_qb)={vdd} v(xcore.xarray_xc6_xb3_q)=0 v(xcore.xarray_xc6_xb3_qb)={vdd}
+ v(xcore.xarray_xc6_xb4_q)=0 v(xcore.xarray_xc6_xb4_qb)={vdd} v(xcore.xarray_xc6_xb5_q)=0 v(xcore.xarray_xc6_xb5_qb)={vdd} v(xcore.xarray_xc6_xb6_q)=0 v(xcore.xarray_xc6_xb6_qb)={vdd} v(xcore.xarray_xc6_xb7_q)=0 v(xcore.xarray_xc6_xb7_qb)={vdd}
+ v(xcore.xarray_xc6_xb8_q)=0 v(xcore.xarray_xc6_xb8_qb)={vdd} v(xcore.xarray_xc6_xb9_q)=0 v(xcore.xarray_xc6_xb9_qb)={vdd} v(xcore.xarray_xc6_xb10_q)=0 v(xcore.xarray_xc6_xb10_qb)={vdd} v(xcore.xarray_xc6_xb11_q)=0 v(xcore.xarray_xc6_xb11_qb)={vdd}
+ v(xcore.xarray_xc6_xb12_q)=0 v(xcore.xarray_xc6_xb12_qb)={vdd} v(xcore.xarray_xc6_xb13_q)=0 v(xcore.xarray_xc6_xb13_qb)={vdd} v(xcore.xarray_xc6_xb14_q)=0 v(xcore.xarray_xc6_xb14_qb)={vdd} v(xcore.xarray_xc6_xb15_q)={vdd} v(xcore.xarray_xc6_xb15_qb)=0
.ic v(xcore.xarray_xc7_xb0_q)=0 v(xcore.xarray_xc7_xb0_qb)={vdd} v(xcore.xarray_xc7_xb1_q)=0 v(xcore.xarray_xc7_xb1_qb)={vdd} v(xcore.xarray_xc7_xb2_q)=0 v(xcore.xarray_xc7_xb2_qb)={vdd} v(xcore.xarray_xc7_xb3_q)=0 v(xcore.xarray_xc7_xb3_qb)={vdd}
+ v(xcore.xarray_xc7_xb4_q)=0 v(xcore.xarray_xc7_xb4_qb)={vdd} v(xcore.xarray_xc7_xb5_q)=0 v(xcore.xarray_xc7_xb5_qb)={vdd} v(xcore.xarray_xc7_xb6_q)=0 v(xcore.xarray_xc7_xb6_qb)={vdd} v(xcore.xarray_xc7_xb7_q)=0 v(xcore.xarray_xc7_xb7_qb)={vdd}
+ v(xcore.xarray_xc7_xb8_q)=0 v(xcore.xarray_xc7_xb8_qb)={vdd} v(xcore.xarray_xc7_xb9_q)=0 v(xcore.xarray_xc7_xb9_qb)={vdd} v(xcore.xarray_xc7_xb10_q)=0 v(xcore.xarray_xc7_xb10_qb)={vdd} v(xcore.xarray_xc7_xb11_q)=0 v(xcore.xarray_xc7_xb11_qb)={vdd}
+ v(xcore.xarray_xc7_xb12_q)=0 v(xcore.xarray_xc7_xb12_qb)={vdd} v(xcore.xarray_xc7_xb13_q)=0 v(xcore.xarray_xc7_xb13_qb)={vdd} v(xcore.xarray_xc7_xb14_q)=0 v(xcore.xarray_xc7_xb14_qb)={vdd} v(xcore.xarray_xc7_xb15_q)={vdd} v(xcore.xarray_xc7_xb15_qb)=0
.ic v(xcore.xarray_xc8_xb0_q)=0 v(xcore.xarray_xc8_xb0_qb)={vdd} v(xcore.xarray_xc8_xb1_q)=0 v(xcore.xarray_xc8_xb1_qb)={vdd} v(xcore.xarray_xc8_xb2_q)=0 v(xcore.xarray_xc8_xb2_qb)={vdd} v(xcore.xarray_xc8_xb3_q)=0 v(xcore.xarray_xc8_xb3_qb)={vdd}
+ v(xcore.xarray_xc8_xb4_q)=0 v(xcore.xarray_xc8_xb4_qb)={vdd} v(xcore.xarray_xc8_xb5_q)=0 v(xcore.xarray_xc8_xb5_qb)={vdd} v(xcore.xarray_xc8_xb6_q)=0 v(xcore.xarray_xc8_xb6_qb)={vdd} v(xcore.xarray_xc8_xb7_q)=0 v(xcore.xarray_xc8_xb7_qb)={vdd}
+ v(xcore.xarray_xc8_xb8_q)=0 v(xcore.xarray_xc8_xb8_qb)={vdd} v(xcore.xarray_xc8_xb9_q)=0 v(xcore.xarray_xc8_xb9_qb)={vdd} v(xcore.xarray_xc8_xb10_q)=0 v(xcore.xarray_xc8_xb10_qb)={vdd} v(xcore.xarray_xc8_xb11_q)=0 v(xcore.xarray_xc8_xb11_qb)={vdd}
+ v(xcore.xarray_xc8_xb12_q)=0 v(xcore.xarray_xc8_xb12_qb)={vdd} v(xcore.xarray_xc8_xb13_q)=0 v(xcore.xarray_xc8_xb13_qb)={vdd} v(xcore.xarray_xc8_xb14_q)=0 v(xcore.xarray_xc8_xb14_qb)={vdd} v(xcore.xarray_xc8_xb15_q)={vdd} v(xcore.xarray_xc8_xb15_qb)=0
.ic v(xcore.xarray_xc9_xb0_q)=0 v(xcore.xarray_xc9_xb0_qb)={vdd} v(xcore.xarray_xc9_xb1_q)=0 v(xcore.xarray_xc9_xb1_qb)={vdd} v(xcore.xarray_xc9_xb2_q)=0 v(xcore.xarray_xc9_xb2_qb)={vdd} v(xcore.xarray_xc9_xb3_q)=0 v(xcore.xarray_xc9_xb3_qb)={vdd}
+ v(xcore.xarray_xc9_xb4_q)=0 v(xcore.xarray_xc9_xb4_qb)={vdd} v(xcore.xarray_xc9_xb5_q)=0 v(xcore.xarray_xc9_xb5_qb)={vdd} v(xcore.xarray_xc9_xb6_q)=0 v(xcore.xarray_xc9_xb6_qb)={vdd} v(xcore.xarray_xc9_xb7_q)=0 v(xcore.xarray_xc9_xb7_qb)={vdd}
+ v(xcore.xarray_xc9_xb8_q)=0 v(xcore.xarray_xc9_xb8_qb)={vdd} v(xcore.xarray_xc9_xb9_q)=0 v(xcore.xarray_xc9_xb9_qb)={vdd} v(xcore.xarray_xc9_xb10_q)=0 v(xcore.xarray_xc9_xb10_qb)={vdd} v(xcore.xarray_xc9_xb11_q)=0 v(xcore.xarray_xc9_xb11_qb)={vdd}
+ v(xcore.xarray_xc9_xb12_q)=0 v(xcore.xarray_xc9_xb12_qb)={vdd} v(xcore.xarray_xc9_xb13_q)=0 v(xcore.xarray_xc9_xb13_qb)={vdd} v(xcore.xarray_xc9_xb14_q)=0 v(xcore.xarray_xc9_xb14_qb)={vdd} v(xcore.xarray_xc9_xb15_q)={vdd} v(xcore.xarray_xc9_xb15_qb)=0
.ic v(xcore.xarray_xc10_xb0_q)=0 v(xcore.xarray_xc10_xb0_qb)={vdd} v(xcore.xarray_xc10_xb1_q)=0 v(xcore.xarray_xc10_xb1_qb)={vdd} v(xcore.xarray_xc10_xb2_q)=0 v(xcore.xarray_xc10_xb2_qb)={vdd} v(xcore.xarray_xc10_xb3_q)=0 v(xcore.xarray_xc10_xb3_qb)={vdd}
+ v(xcore.xarray_xc10_xb4_q)=0 v(xcore.xarray_xc10_xb4_qb)={vdd} v(xcore.xarray_xc10_xb5_q)=0 v(xcore.xarray_xc10_xb5_qb)={vdd} v(xcore.xarray_xc10_xb6_q)=0 v(xcore.xarray_xc10_xb6_qb)={vdd} v(xcore.xarray_xc10_xb7_q)=0 v(xcore.xarray_xc10_xb7_qb)={vdd}
+ v(xcore.xarray_xc10_xb8_q)=0 v(xcore.xarray_xc10_xb8_qb)={vdd} v(xcore.xarray_xc10_xb9_q)=0 v(xcore.xarray_xc10_xb9_qb)={vdd} v(xcore.xarray_xc10_xb10_q)=0 v(xcore.xarray_xc10_xb10_qb)={vdd} v(xcore.xarray_xc10_xb11_q)=0 v(xcore.xarray_xc10_xb11_qb)={vdd}
+ v(xcore.xarray_xc10_xb12_q)=0 v(xcore.xarray_xc10_xb12_qb)={vdd} v(xcore.xarray_xc10_xb13_q)=0 v(xcore.xarray_xc10_xb13_qb)={vdd} v(xcore.xarray_xc10_xb14_q)=0 v(xcore.xarray_xc10_xb14_qb)={vdd} v(xcore.xarray_xc10_xb15_q)={vdd} v(xcore.xarray_xc10_xb15_qb)=0
.ic v(xcore.xarray_xc11_xb0_q)=0 v(xcore.xarray_xc11_xb0_qb)={vdd} v(xcore.xarray_xc11_xb1_q)=0 v(xcore.xarray_xc11_xb1_qb)={vdd} v(xcore.xarray_xc11_xb2_q)=0 v(xcore.xarray_xc11_xb2_qb)={vdd} v(xcore.xarray_xc11_xb3_q)=0 v(xcore.xarray_xc11_xb3_qb)={vdd}
+ v(xcore.xarray_xc11_xb4_q)=0 v(xcore.xarray_xc11_xb4_qb)={vdd} v(xcore.xarray_xc11_xb5_q)=0 v(xcore.xarray_xc11_xb5_qb)={vdd} v(xcore.xarray_xc11_xb6_q)=0 v(xcore.xarray_xc11_xb6_qb)={vdd} v(xcore.xarray_xc11_xb7_q)=0 v(xcore.xarray_xc11_xb7_qb)={vdd}
+ v(xcore.xarray_xc11_xb8_q)=0 v(xcore.xarray_xc11_xb8_qb)={vdd} v(xcore.xarray_xc11_xb9_q)=0 v(xcore.xarray_xc11_xb9_qb)={vdd} v(xcore.xarray_xc11_xb10_q)=0 v(xcore.xarray_xc11_xb10_qb)={vdd} v(xcore.xarray_xc11_xb11_q)=0 v(xcore.xarray_xc11_xb11_qb)={vdd}
+ v(xcore.xarray_xc11_xb12_q)=0 v(xcore.xarray_xc11_xb12_qb)={vdd} v(xcore.xarray_xc11_xb13_q)=0 v(xcore.xarray_xc11_xb13_qb)={vdd} v(xcore.xarray_xc11_xb14_q)=0 v(xcore.xarray_xc11_xb14_qb)={vdd} v(xcore.xarray_xc11_xb15_q)={vdd} v(xcore.xarray_xc11_xb15_qb)=0
.ic v(xcore.xarray_xc12_xb0_q)=0 v(xcore.xarray_xc12_xb0_qb)={vdd} v(xcore.xarray_xc12_xb1_q)=0 v(xcore.xarray_xc12_xb1_qb)={vdd} v(xcore.xarray_xc12_xb2_q)=0 v(xcore.xarray_xc12_xb2_qb)={vdd} v(xcore.xarray_xc12_xb3_q)=0 v(xcore.xarray_xc12_xb3_qb)={vdd}
+ v(xcore.xarray_xc12_xb4_q)=0 v(xcore.xarray_xc12_xb4_qb)={vdd} v(xcore.xarray_xc12_xb5_q)=0 v(xcore.xarray_xc12_xb5_qb)={vdd} v(xcore.xarray_xc12_xb6_q)=0 v(xcore.xarray_xc12_xb6_qb)={vdd} v(xcore.xarray_xc12_xb7_q)=0 v(xcore.xarray_xc12_xb7_qb)={vdd}
+ v(xcore.xarray_xc12_xb8_q)=0 v(xcore.xarray_xc12_xb8_qb)={vdd} v(xcore.xarray_xc12_xb9_q)=0 v(xcore.xarray_xc12_xb9_qb)={vdd} v(xcore.xarray_xc12_xb10_q)=0 v(xcore.xarray_xc12_xb10_qb)={vdd} v(xcore.xarray_xc12_xb11_q)=0 v(xcore.xarray_xc12_xb11_qb)={vdd}
+ v(xcore.xarray_xc12_xb12_q)=0 v(xcore.xarray_xc12_xb12_qb)={vdd} v(xcore.xarray_xc12_xb13_q)=0 v(xcore.xarray_xc12_xb13_qb)={vdd} v(xcore.xarray_xc12_xb14_q)=0 v(xcore.xarray_xc12_xb14_qb)={vdd} v(xcore.xarray_xc12_xb15_q)={vdd} v(xcore.xarray_xc12_xb15_qb)=0
.ic v(xcore.xarray_xc13_xb0_q)=0 v(xcore.xarray_xc13_xb0_qb)={vdd} v(xcore.xarray_xc13_xb1_q)=0 v(xcore.xarray_xc13_xb1_qb)={vdd} v(xcore.xarray_xc13_xb2_q)=0 v(xcore.xarray_xc13_xb2_qb)={vdd} v(xcore.xarray_xc13_xb3_q)=0 v(xcore.xarray_xc13_xb3_qb)={vdd}
+ v(xcore.xarray_xc13_xb4_q)=0 v(xcore.xarray_xc13_xb4_qb)={vdd} v(xcore.xarray_xc13_xb5_q)=0 v(xcore.xarray_xc13_xb5_qb)={vdd} v(xcore.xarray_xc13_xb6_q)=0 v(xcore.xarray_xc13_xb6_qb)={vdd} v(xcore.xarray_xc13_xb7_q)=0 v(xcore.xarray_xc13_xb7_qb)={vdd}
+ v(xcore.xarray_xc13_xb8_q)=0 v(xcore.xarray_xc13_xb8_qb)={vdd} v(xcore.xarray_xc13_xb9_q)=0 v(xcore.xarray_xc13_xb9_qb)={vdd} v(xcore.xarray_xc13_xb10_q)=0 v(xcore.xarray_xc13_xb10_qb)={vdd} v(xcore.xarray_xc13_xb11_q)=0 v(xcore.xarray_xc13_xb11_qb)={vdd}
+ v(xcore.xarray_xc13_xb12_q)=0 v(xcore.xarray_xc13_xb12_qb)={vdd} v(xcore.xarray_xc13_xb13_q)=0 v(xcore.xarray_xc13_xb13_qb)={vdd} v(xcore.xarray_xc13_xb14_q)=0 v(xcore.xarray_xc13_xb14_qb)={vdd} v(xcore.xarray_xc13_xb15_q)={vdd} v(xcore.xarray_xc13_xb15_qb)=0
.ic v(xcore.xarray_xc14_xb0_q)=0 v(xcore.xarray_xc14_xb0_qb)={vdd} v(xcore.xarray_xc14_xb1_q)=0 v(xcore.xarray_xc14_xb1_qb)={vdd} v(xcore.xarray_xc14_xb2_q)=0 v(xcore.xarray_xc14_xb2_qb)={vdd} v(xcore.xarray_xc14_xb3_q)=0 v(xcore.xarray_xc14_xb3_qb)={vdd}
+ v(xcore.xarray_xc14_xb4_q)=0 v(xcore.xarray_xc14_xb4_qb)={vdd} v(xcore.xarray_xc14_xb5_q)=0 v(xcore.xarray_xc14_xb5_qb)={vdd} v(xcore.xarray_xc14_xb6_q)=0 v(xcore.xarray_xc14_xb6_qb)={vdd} v(xcore.xarray_xc14_xb7_q)=0 v(xcore.xarray_xc14_xb7_qb)={vdd}
+ v(xcore.xarray_xc14_xb8_q)=0 v(xcore.xarray_xc14_xb8_qb)={vdd} v(xcore.xarray_xc14_xb9_q)=0 v(xcore.xarray_xc14_xb9_qb)={vdd} v(xcore.xarray_xc14_xb10_q)=0 v(xcore.xarray_xc14_xb10_qb)={vdd} v(xcore.xarray_xc14_xb11_q)=0 v(xcore.xarray_xc14_xb11_qb)={vdd}
+ v(xcore.xarray_xc14_xb12_q)=0 v(xcore.xarray_xc14_xb12_qb)={vdd} v(xcore.xarray_xc14_xb13_q)=0 v(xcore.xarray_xc14_xb13_qb)={vdd} v(xcore.xarray_xc14_xb14_q)=0 v(xcore.xarray_xc14_xb14_qb)={vdd} v(xcore.xarray_xc14_xb15_q)={vdd} v(xcore.xarray_xc14_xb15_qb)=0
.ic v(xcore.xarray_xc15_xb0_q)=0 v(xcore.xarray_xc15_xb0_qb)={vdd} v(xcore.xarray_xc15_xb1_q)=0 v(xcore.xarray_xc15_xb1_qb)={vdd} v(xcore.xarray_xc15_xb2_q)=0 v(xcore.xarray_xc15_xb2_qb)={vdd} v(xcore.xarray_xc15_xb3_q)=0 v(xcore.xarray_xc15_xb3_qb)={vdd}
+ v(xcore.xarray_xc15_xb4_q)=0 v(xcore.xarray_xc15_xb4_qb)={vdd} v(xcore.xarray_xc15_xb5_q)=0 v(xcore.xarray_xc15_xb5_qb)={vdd} v(xcore.xarray_xc15_xb6_q)=0 v(xcore.xarray_xc15_xb6_qb)={vdd} v(xcore.xarray_xc15_xb7_q)=0 v(xcore.xarray_xc15_xb7_qb)={vdd}
+ v(xcore.xarray_xc15_xb8_q)=0 v(xcore.xarray_xc15_xb8_qb)={vdd} v(xcore.xarray_xc15_xb9_q)=0 v(xcore.xarray_xc15_xb9_qb)={vdd} v(xcore.xarray_xc15_xb10_q)=0 v(xcore.xarray_xc15_xb10_qb)={vdd} v(xcore.xarray_xc15_xb11_q)=0 v(xcore.xarray_xc15_xb11_qb)={vdd}
+ v(xcore.xarray_xc15_xb12_q)=0 v(xcore.xarray_xc15_xb12_qb)={vdd} v(xcore.xarray_xc15_xb13_q)=0 v(xcore.xarray_xc15_xb13_qb)={vdd} v(xcore.xarray_xc15_xb14_q)=0 v(xcore.xarray_xc15_xb14_qb)={vdd} v(xcore.xarray_xc15_xb15_q)={vdd} v(xcore.xarray_xc15_xb15_qb)=0

* PRELOAD CHECK
* Counts the storage nodes of words 0 and 15 more than 5% of VDD off their
* preloaded rail. A wrong node name or a lost initial condition shows here.
boff off 0 v = (v(xcore.xarray_xc0_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc0_xb0_qb) < {0.95*vdd}) + (v(xcore.xarray_xc1_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc1_xb0_qb) < {0.95*vdd})
+ + (v(xcore.xarray_xc2_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc2_xb0_qb) < {0.95*vdd}) + (v(xcore.xarray_xc3_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc3_xb0_qb) < {0.95*vdd})
+ + (v(xcore.xarray_xc4_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc4_xb0_qb) < {0.95*vdd}) + (v(xcore.xarray_xc5_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc5_xb0_qb) < {0.95*vdd})
+ + (v(xcore.xarray_xc6_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc6_xb0_qb) < {0.95*vdd}) + (v(xcore.xarray_xc7_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc7_xb0_qb) < {0.95*vdd})
+ + (v(xcore.xarray_xc8_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc8_xb0_qb) < {0.95*vdd}) + (v(xcore.xarray_xc9_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc9_xb0_qb) < {0.95*vdd})
+ + (v(xcore.xarray_xc10_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc10_xb0_qb) < {0.95*vdd}) + (v(xcore.xarray_xc11_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc11_xb0_qb) < {0.95*vdd})
+ + (v(xcore.xarray_xc12_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc12_xb0_qb) < {0.95*vdd}) + (v(xcore.xarray_xc13_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc13_xb0_qb) < {0.95*vdd})
+ + (v(xcore.xarray_xc14_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc14_xb0_qb) < {0.95*vdd}) + (v(xcore.xarray_xc15_xb0_q) > {0.05*vdd}) + (v(xcore.xarray_xc15_xb0_qb) < {0.95*vdd})
+ + (v(xcore.xarray_xc0_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc0_xb15_qb) > {0.05*vdd}) + (v(xcore.xarray_xc1_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc1_xb15_qb) > {0.05*vdd})
+ + (v(xcore.xarray_xc2_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc2_xb15_qb) > {0.05*vdd}) + (v(xcore.xarray_xc3_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc3_xb15_qb) > {0.05*vdd})
+ + (v(xcore.xarray_xc4_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc4_xb15_qb) > {0.05*vdd}) + (v(xcore.xarray_xc5_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc5_xb15_qb) > {0.05*vdd})
+ + (v(xcore.xarray_xc6_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc6_xb15_qb) > {0.05*vdd}) + (v(xcore.xarray_xc7_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc7_xb15_qb) > {0.05*vdd})
+ + (v(xcore.xarray_xc8_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc8_xb15_qb) > {0.05*vdd}) + (v(xcore.xarray_xc9_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc9_xb15_qb) > {0.05*vdd})
+ + (v(xcore.xarray_xc10_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc10_xb15_qb) > {0.05*vdd}) + (v(xcore.xarray_xc11_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc11_xb15_qb) > {0.05*vdd})
+ + (v(xcore.xarray_xc12_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc12_xb15_qb) > {0.05*vdd}) + (v(xcore.xarray_xc13_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc13_xb15_qb) > {0.05*vdd})
+ + (v(xcore.xarray_xc14_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc14_xb15_qb) > {0.05*vdd}) + (v(xcore.xarray_xc15_xb15_q) < {0.95*vdd}) + (v(xcore.xarray_xc15_xb15_qb) > {0.05*vdd})

.tran 10p 7n 0 20p
.save v(ren) v(off) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* FIGURES
.meas tran preload_off find v(off) at=4.9n
.meas tran t_ren when v(ren)={vdd/2} rise=2
.meas tran t_q0 when v(q0)={vdd/2} rise=1 td=4.5n
.meas tran t_q1 when v(q1)={vdd/2} rise=1 td=4.5n
.meas tran t_q2 when v(q2)={vdd/2} rise=1 td=4.5n
.meas tran t_q3 when v(q3)={vdd/2} rise=1 td=4.5n
.meas tran t_q4 when v(q4)={vdd/2} rise=1 td=4.5n
.meas tran t_q5 when v(q5)={vdd/2} rise=1 td=4.5n
.meas tran t_q6 when v(q6)={vdd/2} rise=1 td=4.5n
.meas tran t_q7 when v(q7)={vdd/2} rise=1 td=4.5n
.meas tran t_q8 when v(q8)={vdd/2} rise=1 td=4.5n
.meas tran t_q9 when v(q9)={vdd/2} rise=1 td=4.5n
.meas tran t_q10 when v(q10)={vdd/2} rise=1 td=4.5n
.meas tran t_q11 when v(q11)={vdd/2} rise=1 td=4.5n
.meas tran t_q12 when v(q12)={vdd/2} rise=1 td=4.5n
.meas tran t_q13 when v(q13)={vdd/2} rise=1 td=4.5n
.meas tran t_q14 when v(q14)={vdd/2} rise=1 td=4.5n
.meas tran t_q15 when v(q15)={vdd/2} rise=1 td=4.5n
.meas tran t_last param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(t_q0, t_q1), t_q2), t_q3), t_q4), t_q5), t_q6), t_q7), t_q8), t_q9), t_q10), t_q11), t_q12), t_q13), t_q14), t_q15)'
* A preload that did not hold gives -1, which the row refuses.
.meas tran core_read_ns param='preload_off < 0.5 ? (t_last - t_ren)*1e9 : -1'

.control
set num_threads=1
.endc
.end
