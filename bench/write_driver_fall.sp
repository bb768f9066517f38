dav8t write_driver_fall: write data to the falling write bitline, one driver into a column's extracted load
.include ../spice/dav8t_write_driver.spice
.param vdd=1.2

* SUPPLIES
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}

* WRITE DATA
* WD rises at 1 ns, so WBLB falls through three stages, and falls at 3 ns,
* so WBL falls through two.
vwd_src wd_src 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xbwd wd wd_src vtb 0 sg13g2_buf_4

* DRIVER
xdut wd wbl wblb vdd 0 dav8t_write_driver

* BITLINE LOADS
* Wire capacitance of column 15's write bitlines in the extracted array,
* coupling taken to ground, and the drains of the 16 write access devices
* with their wordlines low and their cells at 0.
cwbl  wbl  0 9.31f
cwblb wblb 0 9.22f
xa0  wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa1  wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa2  wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa3  wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa4  wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa5  wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa6  wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa7  wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa8  wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa9  wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa10 wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa11 wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa12 wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa13 wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa14 wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xa15 wbl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb0  wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb1  wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb2  wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb3  wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb4  wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb5  wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb6  wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb7  wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb8  wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb9  wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb10 wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb11 wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb12 wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb13 wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb14 wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
xb15 wblb wl 0 0 sg13_lv_nmos w=0.30u l=0.13u
vwl wl 0 0

.tran 2p 5n
.save v(wd) v(wbl) v(wblb)

* FIGURES
.meas tran t_wd_rise when v(wd)={vdd/2} rise=1
.meas tran t_wblb_low when v(wblb)={0.1*vdd} fall=1
.meas tran t_wd_fall when v(wd)={vdd/2} fall=1
.meas tran t_wbl_low when v(wbl)={0.1*vdd} fall=1
.meas tran wblb_fall_ns param='(t_wblb_low-t_wd_rise)*1e9'
.meas tran wbl_only_fall_ns param='(t_wbl_low-t_wd_fall)*1e9'
.meas tran wbl_fall_ns param='max(wblb_fall_ns, wbl_only_fall_ns)'

.control
set num_threads=1
.endc
.end
