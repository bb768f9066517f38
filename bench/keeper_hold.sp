dav8t keeper_hold: a read of 0 beside 15 ones in every column, with ren held high for 4 us
.include ../spice/dav8t_bitcell.spice
.include ../spice/dav8t_column.spice
.include ../spice/dav8t_array.spice
.include ../spice/dav8t_decoder.spice
.include ../spice/dav8t_precharge.spice
.include ../spice/dav8t_sense.spice
.include ../spice/dav8t_write_driver.spice
.param vdd=1.32

* SUPPLIES
* The testbench buffers and the Q loads have their own supply.
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}

* CONTROLLER OUTPUTS
* Word 5 is read first, so that every latch and Q holds a known 1 before
* the read of word 0 at 3 ns. ren stays high 4 us on that read, then falls
* so that the latches close on 0. Without the keeper Q flipped at 0.96 us
* at ff, 1.32 V, and at 2.11 us at fs, 1.08 V, so 4 us catches a lost keeper
* at every corner of the row with about a factor of 2.
vren ren_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0 3n 0 3.05n {vdd} 4003n {vdd} 4003.05n 0)
xbren ren_in ren_src vtb 0 sg13g2_buf_4
xdren ren ren_in vdd 0 sg13g2_buf_8   ; the controller's ren driver, on the macro supply
vwen wen_src 0 0
xbwen wen wen_src vtb 0 sg13g2_buf_4
va0 a0_src 0 pwl(0 {vdd} 1.8n {vdd} 1.85n 0)
va1 a1_src 0 0
va2 a2_src 0 pwl(0 {vdd} 1.8n {vdd} 1.85n 0)
va3 a3_src 0 0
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

* STORED DATA AND PRELOAD CHECK
* Word 0 holds 0 and the other 15 words hold 1, the most leakage a column
* reading 0 can see, set by .ic on both nodes of every cell. One source a
* word counts the storage nodes that are more than 5% of VDD from their
* rail. t_preload finds a crossing only if every count is zero at the start
* of the hold, and q_errors rests on it, so a preload that did not take
* leaves the run without a figure.
.include ../build/stim/keeper_hold.inc
vstart start 0 pwl(0 0 5n 0 5.01n 1)

* A TMAX of 5 ns costs 60% of a run at 1 ns. Without the keeper (ff, 1.32 V)
* both put the Q flip at 956 ns, 0.25 ns apart.
.tran 5p 4008n 0 5n
.save v(preload)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* HOLD
* The window opens 2 ns after ren rises, once every Q has fallen, and runs
* through the latch close.
.meas tran t_preload when v(preload)=0.5 rise=1
.meas tran q_max0 max v(q0) from=5n to=4008n
.meas tran q_max1 max v(q1) from=5n to=4008n
.meas tran q_max2 max v(q2) from=5n to=4008n
.meas tran q_max3 max v(q3) from=5n to=4008n
.meas tran q_max4 max v(q4) from=5n to=4008n
.meas tran q_max5 max v(q5) from=5n to=4008n
.meas tran q_max6 max v(q6) from=5n to=4008n
.meas tran q_max7 max v(q7) from=5n to=4008n
.meas tran q_max8 max v(q8) from=5n to=4008n
.meas tran q_max9 max v(q9) from=5n to=4008n
.meas tran q_max10 max v(q10) from=5n to=4008n
.meas tran q_max11 max v(q11) from=5n to=4008n
.meas tran q_max12 max v(q12) from=5n to=4008n
.meas tran q_max13 max v(q13) from=5n to=4008n
.meas tran q_max14 max v(q14) from=5n to=4008n
.meas tran q_max15 max v(q15) from=5n to=4008n

* FIGURES
.meas tran q_errors param='(q_max0 > vdd/2) + (q_max1 > vdd/2) + (q_max2 > vdd/2) + (q_max3 > vdd/2) + (q_max4 > vdd/2) + (q_max5 > vdd/2) + (q_max6 > vdd/2) + (q_max7 > vdd/2)
+ + (q_max8 > vdd/2) + (q_max9 > vdd/2) + (q_max10 > vdd/2) + (q_max11 > vdd/2) + (q_max12 > vdd/2) + (q_max13 > vdd/2) + (q_max14 > vdd/2) + (q_max15 > vdd/2) + 0*t_preload'

* The batch run does the .tran itself. A run command here would repeat it.
.control
set num_threads=1
.endc
.end
