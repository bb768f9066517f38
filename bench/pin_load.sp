dav8t pin_load: gate charge of the block inputs that the controller outputs drive
.include ../spice/dav8t_decoder.spice
.include ../spice/dav8t_precharge.spice
.include ../spice/dav8t_sense.spice
.include ../spice/dav8t_write_driver.spice
.param vdd=1.2

* SUPPLIES
* The drivers have their own supply.
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}
vlo lo 0 0

* PIN DRIVERS
* Each pin swings through a full rise and fall from a kit buffer, through a
* 0 V source that measures its current, with the block's other inputs still,
* so that the Miller charge of the input stage is counted.
vramp ramp 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xbren_dec out_ren_dec ramp vtb 0 sg13g2_buf_4
xbren_pre out_ren_pre ramp vtb 0 sg13g2_buf_4
xbren_sen out_ren_sen ramp vtb 0 sg13g2_buf_4
xbwen     out_wen     ramp vtb 0 sg13g2_buf_4
xbaddr    out_addr    ramp vtb 0 sg13g2_buf_4
xbwdata   out_wdata   ramp vtb 0 sg13g2_buf_4
vren_dec in_ren_dec out_ren_dec 0
vren_pre in_ren_pre out_ren_pre 0
vren_sen in_ren_sen out_ren_sen 0
vwen     in_wen     out_wen     0
vaddr    in_addr    out_addr    0
vwdata   in_wdata   out_wdata   0

* BLOCKS
* Address 0 is selected, so ren and wen each open a wordline.
xdec_ren lo lo lo lo in_ren_dec lo r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 rf1 wf1 vdd 0 dav8t_decoder
xdec_wen lo lo lo lo lo in_wen s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 rf2 wf2 vdd 0 dav8t_decoder
xdec_addr in_addr lo lo lo lo lo u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 rf3 wf3 vdd 0 dav8t_decoder
xpre in_ren_pre 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 dav8t_precharge
xsen vdd in_ren_sen q vdd 0 dav8t_sense
xwd in_wdata wbl wblb vdd 0 dav8t_write_driver

* NEXT STAGES
* Only the outputs that move carry a load. The read bitlines stay at VDD,
* where the precharge holds them between reads.
cr0  r0  0 25f
ct0  t0  0 25f
crf1 rf1 0 5f
cwf2 wf2 0 5f
xlq  ql q vtb 0 sg13g2_inv_1
cq   q   0 10f
cwbl  wbl  0 15f
cwblb wblb 0 15f

.tran 1p 5n
.save i(vren_dec) i(vren_pre) i(vren_sen) i(vwen) i(vaddr) i(vwdata)

* CHARGE
* The larger of the charge drawn on the rise and returned on the fall
.meas tran ren_dec_rise integ i(vren_dec) from=0.9n to=2.9n
.meas tran ren_dec_fall integ i(vren_dec) from=2.9n to=4.9n
.meas tran ren_pre_rise integ i(vren_pre) from=0.9n to=2.9n
.meas tran ren_pre_fall integ i(vren_pre) from=2.9n to=4.9n
.meas tran ren_sen_rise integ i(vren_sen) from=0.9n to=2.9n
.meas tran ren_sen_fall integ i(vren_sen) from=2.9n to=4.9n
.meas tran wen_rise integ i(vwen) from=0.9n to=2.9n
.meas tran wen_fall integ i(vwen) from=2.9n to=4.9n
.meas tran addr_rise integ i(vaddr) from=0.9n to=2.9n
.meas tran addr_fall integ i(vaddr) from=2.9n to=4.9n
.meas tran wdata_rise integ i(vwdata) from=0.9n to=2.9n
.meas tran wdata_fall integ i(vwdata) from=2.9n to=4.9n

* PIN LOADS
* ren reaches the decoder, the precharge and all 16 sense blocks.
.meas tran ren_gate_ff param='(max(-ren_dec_rise, ren_dec_fall) + max(-ren_pre_rise, ren_pre_fall) + 16 * max(-ren_sen_rise, ren_sen_fall)) / vdd * 1e15'
.meas tran wen_gate_ff param='max(-wen_rise, wen_fall) / vdd * 1e15'
.meas tran addr_gate_ff param='max(-addr_rise, addr_fall) / vdd * 1e15'
.meas tran wdata_gate_ff param='max(-wdata_rise, wdata_fall) / vdd * 1e15'
.end
