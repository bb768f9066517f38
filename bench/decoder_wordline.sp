dav8t decoder_wordline: ren to RWL15 and the read return's fall behind it, decoder alone with each wordline's array load
.include ../spice/dav8t_decoder.spice
.param vdd=1.2

* SUPPLIES
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}

* CONTROLLER OUTPUTS
* Address 15 and the write enable are static; ren rises at 1 ns and falls at 3 ns.
va_src   a_src   0 {vdd}
vwen_src wen_src 0 0
vren_src ren_src 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xba0  a0  a_src   vtb 0 sg13g2_buf_4
xba1  a1  a_src   vtb 0 sg13g2_buf_4
xba2  a2  a_src   vtb 0 sg13g2_buf_4
xba3  a3  a_src   vtb 0 sg13g2_buf_4
xbwen wen wen_src vtb 0 sg13g2_buf_4
xbren ren ren_src vtb 0 sg13g2_buf_4
cwren ren 0 12f

* DECODER
xdec a0 a1 a2 a3 ren wen
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ren_far wen_far vdd 0 dav8t_decoder
xlren ren_far_out ren_far vtb 0 sg13g2_inv_1
xlwen wen_far_out wen_far vtb 0 sg13g2_inv_1

* WORDLINE LOADS
* Each read wordline carries 16 read access gates and each write wordline 32
* write access gates, with the array's extracted wire (RWL15 and WWL15) as
* one capacitor to ground.
.subckt rwl_load wl
xm 0 wl 0 0 sg13_lv_nmos w=0.50u l=0.13u m=16
cw wl 0 21.66f
.ends rwl_load
.subckt wwl_load wl
xm 0 wl 0 0 sg13_lv_nmos w=0.30u l=0.13u m=32
cw wl 0 19.96f
.ends wwl_load
xr0  rwl0  rwl_load
xr1  rwl1  rwl_load
xr2  rwl2  rwl_load
xr3  rwl3  rwl_load
xr4  rwl4  rwl_load
xr5  rwl5  rwl_load
xr6  rwl6  rwl_load
xr7  rwl7  rwl_load
xr8  rwl8  rwl_load
xr9  rwl9  rwl_load
xr10 rwl10 rwl_load
xr11 rwl11 rwl_load
xr12 rwl12 rwl_load
xr13 rwl13 rwl_load
xr14 rwl14 rwl_load
xr15 rwl15 rwl_load
xw0  wwl0  wwl_load
xw1  wwl1  wwl_load
xw2  wwl2  wwl_load
xw3  wwl3  wwl_load
xw4  wwl4  wwl_load
xw5  wwl5  wwl_load
xw6  wwl6  wwl_load
xw7  wwl7  wwl_load
xw8  wwl8  wwl_load
xw9  wwl9  wwl_load
xw10 wwl10 wwl_load
xw11 wwl11 wwl_load
xw12 wwl12 wwl_load
xw13 wwl13 wwl_load
xw14 wwl14 wwl_load
xw15 wwl15 wwl_load

.tran 5p 5n 0 20p
.save v(ren) v(rwl15) v(ren_far)

* FIGURES
.meas tran rwl_rise_s trig v(ren) val={vdd/2} rise=1 targ v(rwl15) val={vdd/2} rise=1
.meas tran rwl_fall_s trig v(ren) val={vdd/2} fall=1 targ v(rwl15) val={vdd/2} fall=1
.meas tran far_lag_s  trig v(rwl15) val={vdd/2} fall=1 targ v(ren_far) val={vdd/2} fall=1
.meas tran rwl_rise_ns param='rwl_rise_s*1e9'
.meas tran rwl_fall_ns param='rwl_fall_s*1e9'
.meas tran far_lag_ns  param='far_lag_s*1e9'

.control
set num_threads=1
.endc
.end
