dav8t model_ctrl: controller delays, energy and standby current with its real loads
* The corner, the cells and the controller netlist are included ahead of this
* deck by python3 -m dav8t.model.

* SUPPLIES
* The controller has its own supply so that its energy is counted apart from
* its loads, whose energy the array deck counts.
vctrl vctrl 0 {vdd}
vload vload 0 {vdd}
vtb vtb 0 {vdd}

* INPUTS
* Rising edges every 6 ns from 3 ns: reset, idle, idle, write word 5, idle,
* read word 14. Inputs move 0.3 ns after the edge before the cycle that uses
* them, so no input moves around the edge at 9 ns, whose cycle gives the
* clock's own energy. The phases are shorter than at 100 MHz to keep the run
* short, but no shorter than the datasheet's least low phase at ss. Standby
* current is taken from the operating point before the first edge, where the
* controller is in reset with the clock low.
vclk_src clk_src 0 pwl(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0 9n 0 9.05n {vdd} 12n {vdd} 12.05n 0
+ 15n 0 15.05n {vdd} 18n {vdd} 18.05n 0 21n 0 21.05n {vdd} 24n {vdd} 24.05n 0
+ 27n 0 27.05n {vdd} 30n {vdd} 30.05n 0 33n 0 33.05n {vdd} 36n {vdd} 36.05n 0)
vrst_src rst_src 0 pwl(0 0 3.3n 0 3.35n {vdd})
ven_src en_src 0 pwl(0 0 15.3n 0 15.35n {vdd} 21.3n {vdd} 21.35n 0 27.3n 0 27.35n {vdd} 33.3n {vdd} 33.35n 0)
vwe_src we_src 0 pwl(0 0 15.3n 0 15.35n {vdd} 21.3n {vdd} 21.35n 0)
va0_src a0_src 0 pwl(0 0 15.3n 0 15.35n {vdd} 27.3n {vdd} 27.35n 0)
va1_src a1_src 0 pwl(0 0 27.3n 0 27.35n {vdd})
va2_src a2_src 0 pwl(0 0 15.3n 0 15.35n {vdd})
va3_src a3_src 0 pwl(0 0 27.3n 0 27.35n {vdd})
vd_src d_src 0 pwl(0 0 15.3n 0 15.35n {vdd})
xbclk clk clk_src vtb 0 sg13g2_buf_4
xbrst rst_n rst_src vtb 0 sg13g2_buf_4
xben en en_src vtb 0 sg13g2_buf_4
xbwe we we_src vtb 0 sg13g2_buf_4
xba0 a0 a0_src vtb 0 sg13g2_buf_4
xba1 a1 a1_src vtb 0 sg13g2_buf_4
xba2 a2 a2_src vtb 0 sg13g2_buf_4
xba3 a3 a3_src vtb 0 sg13g2_buf_4
xbd d d_src vtb 0 sg13g2_buf_8   ; all 16 data pins

* CONTROLLER
* Ports in write_cdl's order, sorted by name.
xctrl a0 a1 a2 a3 clk d d d d d d d d d d d d d d d d
+ en ren_far rst_n we wen_far addr0 addr1 addr2 addr3 ren
+ wdata0 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9
+ wen vctrl 0 dav8t_ctrl

* ESTIMATED WIRE LOADS
* As in the macro netlist.
cwren  ren     0 12f
cwwen  wen     0 5f
cwrenf ren_far 0 5f
cwwenf wen_far 0 5f
cwa0   addr0   0 5f
cwa1   addr1   0 5f
cwa2   addr2   0 5f
cwa3   addr3   0 5f
cwd0   wdata0  0 5f
cwd1   wdata1  0 5f
cwd2   wdata2  0 5f
cwd3   wdata3  0 5f
cwd4   wdata4  0 5f
cwd5   wdata5  0 5f
cwd6   wdata6  0 5f
cwd7   wdata7  0 5f
cwd8   wdata8  0 5f
cwd9   wdata9  0 5f
cwd10  wdata10 0 5f
cwd11  wdata11 0 5f
cwd12  wdata12 0 5f
cwd13  wdata13 0 5f
cwd14  wdata14 0 5f
cwd15  wdata15 0 5f

* LOADS
* Every block input that the controller drives. The wordlines are left
* unloaded, since the returns carry copies of a row's load.
xdec addr0 addr1 addr2 addr3 ren wen
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ren_far wen_far vload 0 dav8t_decoder
xpre ren ren_far rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7
+ rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vload 0 dav8t_precharge
xsa0 rbl0 ren q0 vload 0 dav8t_sense
xsa1 rbl1 ren q1 vload 0 dav8t_sense
xsa2 rbl2 ren q2 vload 0 dav8t_sense
xsa3 rbl3 ren q3 vload 0 dav8t_sense
xsa4 rbl4 ren q4 vload 0 dav8t_sense
xsa5 rbl5 ren q5 vload 0 dav8t_sense
xsa6 rbl6 ren q6 vload 0 dav8t_sense
xsa7 rbl7 ren q7 vload 0 dav8t_sense
xsa8 rbl8 ren q8 vload 0 dav8t_sense
xsa9 rbl9 ren q9 vload 0 dav8t_sense
xsa10 rbl10 ren q10 vload 0 dav8t_sense
xsa11 rbl11 ren q11 vload 0 dav8t_sense
xsa12 rbl12 ren q12 vload 0 dav8t_sense
xsa13 rbl13 ren q13 vload 0 dav8t_sense
xsa14 rbl14 ren q14 vload 0 dav8t_sense
xsa15 rbl15 ren q15 vload 0 dav8t_sense
xwd0 wdata0 wbl0 wblb0 vload 0 dav8t_write_driver
xwd1 wdata1 wbl1 wblb1 vload 0 dav8t_write_driver
xwd2 wdata2 wbl2 wblb2 vload 0 dav8t_write_driver
xwd3 wdata3 wbl3 wblb3 vload 0 dav8t_write_driver
xwd4 wdata4 wbl4 wblb4 vload 0 dav8t_write_driver
xwd5 wdata5 wbl5 wblb5 vload 0 dav8t_write_driver
xwd6 wdata6 wbl6 wblb6 vload 0 dav8t_write_driver
xwd7 wdata7 wbl7 wblb7 vload 0 dav8t_write_driver
xwd8 wdata8 wbl8 wblb8 vload 0 dav8t_write_driver
xwd9 wdata9 wbl9 wblb9 vload 0 dav8t_write_driver
xwd10 wdata10 wbl10 wblb10 vload 0 dav8t_write_driver
xwd11 wdata11 wbl11 wblb11 vload 0 dav8t_write_driver
xwd12 wdata12 wbl12 wblb12 vload 0 dav8t_write_driver
xwd13 wdata13 wbl13 wblb13 vload 0 dav8t_write_driver
xwd14 wdata14 wbl14 wblb14 vload 0 dav8t_write_driver
xwd15 wdata15 wbl15 wblb15 vload 0 dav8t_write_driver

.save v(clk) v(ren) v(wen) v(ren_far) v(wen_far) v(wdata0) i(vctrl)

.control
set num_threads=1
tran 10p 39n 0 100p
set filetype=ascii
write model_ctrl.raw v(clk) v(ren) v(wen) v(ren_far) v(wen_far) v(wdata0) i(vctrl)
.endc
.end
