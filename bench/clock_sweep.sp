dav8t clock_sweep: random reads and writes at a shortened clock phase
.include ../spice/dav8t_bitcell.spice
.include ../spice/dav8t_column.spice
.include ../spice/dav8t_array.spice
.include ../spice/dav8t_decoder.spice
.include ../spice/dav8t_precharge.spice
.include ../spice/dav8t_sense.spice
.include ../spice/dav8t_write_driver.spice
.include ../spice/dav8t_core.spice
.include ../spice/dav8t.spice
.include ../build/ctrl/dav8t_ctrl.spice
.include ../build/stim/clock_sweep.inc
.param vdd=1.2

* SUPPLIES
* The testbench buffers and loads have their own supply.
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}

* MACRO
xdut clk rst_n en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 dav8t

* OUTPUT LOADS
* A kit gate and 10 fF of wire on each Q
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


* Every saved node is written at every time point, without linearize, so
* that a stray wordline pulse of 10 ps is not lost.
.tran 100p {tstop} 0 250p
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(q15)
.save v(xdut.xcore.rwl0) v(xdut.xcore.rwl1) v(xdut.xcore.rwl2) v(xdut.xcore.rwl3) v(xdut.xcore.rwl4) v(xdut.xcore.rwl5) v(xdut.xcore.rwl6)
+ v(xdut.xcore.rwl7) v(xdut.xcore.rwl8) v(xdut.xcore.rwl9) v(xdut.xcore.rwl10) v(xdut.xcore.rwl11) v(xdut.xcore.rwl12) v(xdut.xcore.rwl13)
+ v(xdut.xcore.rwl14) v(xdut.xcore.rwl15) v(xdut.xcore.wwl0) v(xdut.xcore.wwl1) v(xdut.xcore.wwl2) v(xdut.xcore.wwl3) v(xdut.xcore.wwl4)
+ v(xdut.xcore.wwl5) v(xdut.xcore.wwl6) v(xdut.xcore.wwl7) v(xdut.xcore.wwl8) v(xdut.xcore.wwl9) v(xdut.xcore.wwl10) v(xdut.xcore.wwl11)
+ v(xdut.xcore.wwl12) v(xdut.xcore.wwl13) v(xdut.xcore.wwl14) v(xdut.xcore.wwl15)

.control
run
set filetype=ascii
write clock_sweep.raw
.endc

.end
