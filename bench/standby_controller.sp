dav8t standby_controller: controller alone with the clock stopped low, EN low, address at 0 then 15
.include ../build/ctrl/dav8t_ctrl.spice
.param vdd=1.2

* SUPPLIES
* Only the controller draws from vdd. The input buffers and the far-end
* returns have their own supply.
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}

* INPUTS
* Reset clears the enables and the data latches first. The clock stays low,
* so the address latches follow A, which moves once between the windows.
vrst rst_src 0 pwl(0 0 10n 0 10.1n {vdd})
va   a_src   0 pwl(0 0 160n 0 160.1n {vdd})
xbclk clk   zero  vtb 0 sg13g2_buf_4
xbrst rst_n rst_src vtb 0 sg13g2_buf_4
xben  en    zero  vtb 0 sg13g2_buf_4
xbwe  we    zero  vtb 0 sg13g2_buf_4
xba   a     a_src vtb 0 sg13g2_buf_4
xbd   d     zero  vtb 0 sg13g2_buf_4
vzero zero 0 0

* FAR-END RETURNS
* The decoder's returns, which follow ren and wen.
xbrf ren_far ren vtb 0 sg13g2_buf_1
xbwf wen_far wen vtb 0 sg13g2_buf_1

* CONTROLLER
xctrl a a a a clk d d d d d d d d d d d d d d d d
+ en ren_far rst_n we wen_far addr0 addr1 addr2 addr3 ren
+ wdata0 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9
+ wen vdd 0 dav8t_ctrl

* OUTPUT LOADS
* The flow's output loads, gate charge of the blocks and wire
cren ren 0 35f
cwen wen 0 10f
caddr0 addr0 0 7f
caddr1 addr1 0 7f
caddr2 addr2 0 7f
caddr3 addr3 0 7f
cwdata0 wdata0 0 6.5f
cwdata1 wdata1 0 6.5f
cwdata2 wdata2 0 6.5f
cwdata3 wdata3 0 6.5f
cwdata4 wdata4 0 6.5f
cwdata5 wdata5 0 6.5f
cwdata6 wdata6 0 6.5f
cwdata7 wdata7 0 6.5f
cwdata8 wdata8 0 6.5f
cwdata9 wdata9 0 6.5f
cwdata10 wdata10 0 6.5f
cwdata11 wdata11 0 6.5f
cwdata12 wdata12 0 6.5f
cwdata13 wdata13 0 6.5f
cwdata14 wdata14 0 6.5f
cwdata15 wdata15 0 6.5f

.tran 1n 350n 0 5n
.save i(vdd)

* LEAKAGE
* Each window starts 90 ns after its last input edge. The larger of the two
* states is the figure, per bit of the 256-bit array.
.meas tran i_zero avg i(vdd) from=100n to=150n
.meas tran i_fifteen avg i(vdd) from=250n to=350n
.meas tran leakage_na param='max(-i_zero, -i_fifteen) * 1e9'
.meas tran leakage_per_bit_na param='leakage_na / 256'

* The batch run does the .tran itself. A run command here would repeat it.
.control
set num_threads=1
.endc
.end
