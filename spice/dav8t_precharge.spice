.subckt dav8t_precharge REN REN_FAR RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11
+ RBL12 RBL13 RBL14 RBL15 VDD VSS

* ENABLE GATE
* The gate line is REN OR REN_FAR. ren alone turns the precharge off as it
* rises, well before the wordline opens, and the far-end return keeps it off
* until the read wordlines have closed, so no read port fights the precharge.
XMEP1 mid  REN     VDD VDD sg13_lv_pmos w=1.60u l=0.13u   ; series pair, only opens the precharge
XMEP3 renb REN_FAR mid VDD sg13_lv_pmos w=1.60u l=0.13u   ; REN_FAR falls last, so it sits next to the output
XMEN1 renb REN     VSS VSS sg13_lv_nmos w=1.20u l=0.13u   ; closes the precharge as ren rises, the timed edge
XMEN3 renb REN_FAR VSS VSS sg13_lv_nmos w=0.30u l=0.13u   ; minimum, holds renb once ren has fallen
XMEP2 pre  renb    VDD VDD sg13_lv_pmos w=4.00u l=0.13u   ; closes 16 precharge gates and wire ahead of the wordline
XMEN2 pre  renb    VSS VSS sg13_lv_nmos w=1.20u l=0.13u   ; opens the precharge once the return has fallen

* PRECHARGE DEVICES
* With the drawn gate line, pre passes 90% of VDD 0.17 ns after ren at ss,
* -40 C, and 0.08 ns after it at ff. After a read of 1 the far column's
* bitline is back at 90% of VDD 0.54 ns after REN_FAR falls at ss, while the
* address latches and predecoder take their 0.6 ns of the low phase.
XMP0  RBL0  pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u   ; restores a read bitline as its wordline closes
XMP1  RBL1  pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP2  RBL2  pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP3  RBL3  pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP4  RBL4  pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP5  RBL5  pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP6  RBL6  pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP7  RBL7  pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP8  RBL8  pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP9  RBL9  pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP10 RBL10 pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP11 RBL11 pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP12 RBL12 pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP13 RBL13 pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP14 RBL14 pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP15 RBL15 pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u

.ends dav8t_precharge
