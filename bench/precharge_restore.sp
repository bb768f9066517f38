dav8t precharge_restore: precharge release as ren rises and read bitline restore after a read of 1, precharge row alone
.include ../spice/dav8t_precharge.spice
.param vdd=1.2

* SUPPLIES
* The testbench buffers and the read ports' storage nodes have their own supply.
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}

* READ LOAD OF A COLUMN
* The extracted array puts 7.9 fF of wire on each read bitline (rbl15). The
* sixteen read ports bring their own junctions; the fifteen unselected ones
* store 1, so they leak their most.
.subckt read_load rbl rwl q vtb vss
cwire rbl vss 7.9f
xa0  rbl rwl n0  vss sg13_lv_nmos w=0.50u l=0.13u
xd0  n0  q   vss vss sg13_lv_nmos w=0.50u l=0.13u
xa1  rbl vss n1  vss sg13_lv_nmos w=0.50u l=0.13u
xd1  n1  vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
xa2  rbl vss n2  vss sg13_lv_nmos w=0.50u l=0.13u
xd2  n2  vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
xa3  rbl vss n3  vss sg13_lv_nmos w=0.50u l=0.13u
xd3  n3  vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
xa4  rbl vss n4  vss sg13_lv_nmos w=0.50u l=0.13u
xd4  n4  vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
xa5  rbl vss n5  vss sg13_lv_nmos w=0.50u l=0.13u
xd5  n5  vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
xa6  rbl vss n6  vss sg13_lv_nmos w=0.50u l=0.13u
xd6  n6  vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
xa7  rbl vss n7  vss sg13_lv_nmos w=0.50u l=0.13u
xd7  n7  vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
xa8  rbl vss n8  vss sg13_lv_nmos w=0.50u l=0.13u
xd8  n8  vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
xa9  rbl vss n9  vss sg13_lv_nmos w=0.50u l=0.13u
xd9  n9  vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
xa10 rbl vss n10 vss sg13_lv_nmos w=0.50u l=0.13u
xd10 n10 vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
xa11 rbl vss n11 vss sg13_lv_nmos w=0.50u l=0.13u
xd11 n11 vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
xa12 rbl vss n12 vss sg13_lv_nmos w=0.50u l=0.13u
xd12 n12 vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
xa13 rbl vss n13 vss sg13_lv_nmos w=0.50u l=0.13u
xd13 n13 vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
xa14 rbl vss n14 vss sg13_lv_nmos w=0.50u l=0.13u
xd14 n14 vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
xa15 rbl vss n15 vss sg13_lv_nmos w=0.50u l=0.13u
xd15 n15 vtb vss vss sg13_lv_nmos w=0.50u l=0.13u
.ends read_load

* CONTROLLER AND DECODER OUTPUTS
* ren opens the read at 1 ns and the wordline follows 0.35 ns later. ren
* falls at 3 ns, the wordline closes 0.1 ns later and the far-end return
* falls 0.35 ns after ren, as the decoder's returns do.
vren ren_src 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
vfar far_src 0 pwl(0 0 1.35n 0 1.4n {vdd} 3.35n {vdd} 3.4n 0)
vrwl rwl_src 0 pwl(0 0 1.35n 0 1.4n {vdd} 3.1n {vdd} 3.15n 0)
xbren ren     ren_src vtb 0 sg13g2_buf_4
xbfar ren_far far_src vtb 0 sg13g2_buf_4
xbrwl rwl     rwl_src vtb 0 sg13g2_buf_4

* PRECHARGE ROW
* Column 15, at the far end of the gate line, reads 1; the others read 0.
xpre ren ren_far rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 vdd 0 dav8t_precharge
xl0  rbl0  rwl 0   vtb 0 read_load
xl1  rbl1  rwl 0   vtb 0 read_load
xl2  rbl2  rwl 0   vtb 0 read_load
xl3  rbl3  rwl 0   vtb 0 read_load
xl4  rbl4  rwl 0   vtb 0 read_load
xl5  rbl5  rwl 0   vtb 0 read_load
xl6  rbl6  rwl 0   vtb 0 read_load
xl7  rbl7  rwl 0   vtb 0 read_load
xl8  rbl8  rwl 0   vtb 0 read_load
xl9  rbl9  rwl 0   vtb 0 read_load
xl10 rbl10 rwl 0   vtb 0 read_load
xl11 rbl11 rwl 0   vtb 0 read_load
xl12 rbl12 rwl 0   vtb 0 read_load
xl13 rbl13 rwl 0   vtb 0 read_load
xl14 rbl14 rwl 0   vtb 0 read_load
xl15 rbl15 rwl vtb vtb 0 read_load

.tran 5p 4.5n 0 10p
.save v(ren) v(ren_far) v(xpre.pre) v(rbl15)

* FIGURES
.meas tran t_ren when v(ren)={vdd/2} rise=1
.meas tran t_pre when v(xpre.pre)={0.9*vdd} rise=1
.meas tran t_far when v(ren_far)={vdd/2} fall=1
.meas tran t_low when v(rbl15)={0.1*vdd} fall=1
.meas tran t_back when v(rbl15)={0.9*vdd} rise=1
.meas tran pre_off_ns param='(t_pre-t_ren)*1e9'
.meas tran restore_ns param='(t_back-t_far)*1e9+0*t_low'

.control
set num_threads=1
.endc
.end
