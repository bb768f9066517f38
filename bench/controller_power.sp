dav8t controller_power: controller alone at 100 MHz, alternating writes and reads of a checkerboard
.include ../build/ctrl/dav8t_ctrl.spice
.param vdd=1.2

* SUPPLIES
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}

* INPUTS
* Reset over the first two cycles, then a write and a read each two cycles,
* with the address counting and D alternating between the checkerboards as
* in the power bench. Inputs move 0.3 ns after each rising edge.
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_src 0 pwl(0 0 20.3n 0 20.35n {vdd})
ven  en_src  0 pwl(0 0 20.3n 0 20.35n {vdd})
vwe  we_src  0 pulse(0 {vdd} 20.3n 50p 50p 9.95n 20n)
va0  a0_src  0 pulse(0 {vdd} 40.3n 50p 50p 19.95n 40n)
va1  a1_src  0 pulse(0 {vdd} 60.3n 50p 50p 39.95n 80n)
vd0  d0_src  0 pulse(0 {vdd} 20.3n 50p 50p 19.95n 40n)
vd1  d1_src  0 pulse({vdd} 0 20.3n 50p 50p 19.95n 40n)
xbclk clk   clk_src vtb 0 sg13g2_buf_4
xbrst rst_n rst_src vtb 0 sg13g2_buf_4
xben  en    en_src  vtb 0 sg13g2_buf_4
xbwe  we    we_src  vtb 0 sg13g2_buf_4
xba0  a0    a0_src  vtb 0 sg13g2_buf_4
xba1  a1    a1_src  vtb 0 sg13g2_buf_4
xbd0  d0    d0_src  vtb 0 sg13g2_buf_4
xbd1  d1    d1_src  vtb 0 sg13g2_buf_4

* FAR-END RETURNS
xbrf ren_far ren vtb 0 sg13g2_buf_1
xbwf wen_far wen vtb 0 sg13g2_buf_1

* CONTROLLER
* Ports in write_cdl's order. Even data bits take d0 and odd ones d1.
xctrl a0 a1 a0 a1 clk d0 d0 d1 d0 d1 d0 d1 d1 d0 d1 d0 d1 d0 d1 d0 d1
+ en ren_far rst_n we wen_far addr0 addr1 addr2 addr3 ren
+ wdata0 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9
+ wen vdd 0 dav8t_ctrl

* LOADS
* The gate charge of the blocks that each output drives, as in the SDC.
cren ren 0 35f
cwen wen 0 10f
ca0 addr0 0 7f
ca1 addr1 0 7f
ca2 addr2 0 7f
ca3 addr3 0 7f
cd0 wdata0 0 6.5f
cd1 wdata1 0 6.5f
cd2 wdata2 0 6.5f
cd3 wdata3 0 6.5f
cd4 wdata4 0 6.5f
cd5 wdata5 0 6.5f
cd6 wdata6 0 6.5f
cd7 wdata7 0 6.5f
cd8 wdata8 0 6.5f
cd9 wdata9 0 6.5f
cd10 wdata10 0 6.5f
cd11 wdata11 0 6.5f
cd12 wdata12 0 6.5f
cd13 wdata13 0 6.5f
cd14 wdata14 0 6.5f
cd15 wdata15 0 6.5f

.tran 10p 205n 0 50p
.save i(vdd)

* POWER
* Over 16 whole cycles after reset.
.meas tran charge integ i(vdd) from=45n to=205n
.meas tran power_uw param='-charge * 1.2 / 160n * 1e6'

* The batch run does the .tran itself. A run command here would repeat it.
.control
set num_threads=1
.endc
.end
