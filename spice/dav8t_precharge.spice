.subckt dav8t_precharge REN RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11
+ RBL12 RBL13 RBL14 RBL15 VDD VSS

* ENABLE BUFFER
XMEP1 renb REN  VDD VDD sg13_lv_pmos w=0.80u l=0.13u   ; opens the precharge as ren falls
XMEN1 renb REN  VSS VSS sg13_lv_nmos w=0.60u l=0.13u   ; skewed for the closing edge
XMEP2 pre  renb VDD VDD sg13_lv_pmos w=4.00u l=0.13u   ; closes 16 precharge gates and wire ahead of the wordline
XMEN2 pre  renb VSS VSS sg13_lv_nmos w=1.20u l=0.13u   ; opens the precharge, bounds the low phase with the wordline close

* PRECHARGE LINE
* The gate line runs the width of the drawn array, 68 um at 0.12 fF/um.
CWPRE pre VSS 8.2f

* PRECHARGE DEVICES
* Each recharges about 25 fF from ground within 0.3 ns at ss -40 C. The
* gate line reaches 90% about 0.1 ns before the read wordline's 50% rise at
* ss, both temperatures (read_path bench).
XMP0  RBL0  pre VDD VDD sg13_lv_pmos w=0.80u l=0.13u   ; recharges about 25 fF of read bitline in 0.3 ns at ss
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
