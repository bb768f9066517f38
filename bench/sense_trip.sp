dav8t sense_trip: read bitline at the trip level to Q, one sense cell alone on a read of 1
.include ../spice/dav8t_sense.spice
.param vdd=1.2

* SUPPLIES
* The testbench buffers, the read ports' storage nodes and the Q load have their own supply.
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}

* ENABLE AND WORDLINE
* ren opens the latch at 1 ns and turns the bench's precharge device off;
* the wordline follows 0.35 ns later, as the decoder's does.
vren ren_src 0 pwl(0 0 1n 0 1.05n {vdd})
vrwl rwl_src 0 pwl(0 0 1.35n 0 1.4n {vdd})
xbren ren ren_src vtb 0 sg13g2_buf_4
xbrwl rwl rwl_src vtb 0 sg13g2_buf_4
xpre rbl ren vdd vdd sg13_lv_pmos w=0.80u l=0.13u

* READ BITLINE
* The extracted array's wire (7.9 fF on rbl15), the selected read port storing
* 1 and fifteen unselected ports storing 1, which leak their most.
cwire rbl 0 7.9f
xa0  rbl rwl n0  0 sg13_lv_nmos w=0.50u l=0.13u
xd0  n0  vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa1  rbl 0   n1  0 sg13_lv_nmos w=0.50u l=0.13u
xd1  n1  vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa2  rbl 0   n2  0 sg13_lv_nmos w=0.50u l=0.13u
xd2  n2  vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa3  rbl 0   n3  0 sg13_lv_nmos w=0.50u l=0.13u
xd3  n3  vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa4  rbl 0   n4  0 sg13_lv_nmos w=0.50u l=0.13u
xd4  n4  vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa5  rbl 0   n5  0 sg13_lv_nmos w=0.50u l=0.13u
xd5  n5  vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa6  rbl 0   n6  0 sg13_lv_nmos w=0.50u l=0.13u
xd6  n6  vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa7  rbl 0   n7  0 sg13_lv_nmos w=0.50u l=0.13u
xd7  n7  vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa8  rbl 0   n8  0 sg13_lv_nmos w=0.50u l=0.13u
xd8  n8  vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa9  rbl 0   n9  0 sg13_lv_nmos w=0.50u l=0.13u
xd9  n9  vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa10 rbl 0   n10 0 sg13_lv_nmos w=0.50u l=0.13u
xd10 n10 vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa11 rbl 0   n11 0 sg13_lv_nmos w=0.50u l=0.13u
xd11 n11 vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa12 rbl 0   n12 0 sg13_lv_nmos w=0.50u l=0.13u
xd12 n12 vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa13 rbl 0   n13 0 sg13_lv_nmos w=0.50u l=0.13u
xd13 n13 vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa14 rbl 0   n14 0 sg13_lv_nmos w=0.50u l=0.13u
xd14 n14 vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u
xa15 rbl 0   n15 0 sg13_lv_nmos w=0.50u l=0.13u
xd15 n15 vtb 0   0 sg13_lv_nmos w=0.50u l=0.13u

* SENSE AND Q LOAD
xsa rbl ren q vdd 0 dav8t_sense
xload qb q vtb 0 sg13g2_inv_1
cq q 0 10f

* The latch holds 1 before ren opens it, so Q falls first and the read of 1
* is measured on Q's rising edge.
.ic v(xsa.ln)=0
.tran 5p 3n 0 10p
.save v(rbl) v(q)

* FIGURES
.meas tran t_trip when v(rbl)={0.57*vdd} fall=1
.meas tran t_q when v(q)={vdd/2} rise=1 td=1.3n
.meas tran trip_to_q_ns param='(t_q-t_trip)*1e9'

.control
set num_threads=1
.endc
.end
