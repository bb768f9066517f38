.subckt dav8t_write_driver WD WBL WBLB VDD VSS

* INPUT BUFFER
XMIP  n1   WD  VDD VDD sg13_lv_pmos w=0.40u l=0.13u   ; one small gate on the wdata net
XMIN  n1   WD  VSS VSS sg13_lv_nmos w=0.20u l=0.13u   ; half the PMOS for a centred trip point
XMCP  n2   n1  VDD VDD sg13_lv_pmos w=0.40u l=0.13u   ; drives only the WBLB driver pair
XMCN  n2   n1  VSS VSS sg13_lv_nmos w=0.20u l=0.13u   ; half the PMOS for a centred trip point

* BITLINE DRIVERS
* Both lines are driven at all times. WBLB follows WBL by one gate, so both
* can be high together for about 30 ps after wdata rises, which happens at a
* write's rising edge while the write wordline is still closed.
XMBP  WBL  n1  VDD VDD sg13_lv_pmos w=1.00u l=0.13u   ; 15 fF of line in under 0.2 ns at ss
XMBN  WBL  n1  VSS VSS sg13_lv_nmos w=1.00u l=0.13u   ; three times a cell's access device, holds the 0 side near ground
XMDP  WBLB n2  VDD VDD sg13_lv_pmos w=1.00u l=0.13u   ; as MBP, for the complementary line
XMDN  WBLB n2  VSS VSS sg13_lv_nmos w=1.00u l=0.13u   ; as MBN, for the complementary line

.ends dav8t_write_driver
