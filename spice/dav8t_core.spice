.subckt dav8t_core A0 A1 A2 A3 REN WEN REN_FAR WEN_FAR
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7
+ WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* ROW DECODER
XDEC A0 A1 A2 A3 REN WEN
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ REN_FAR WEN_FAR VDD VSS dav8t_decoder

* ARRAY
* VDDA is its own port so that a retention supply can be added later; here it
* is VDD.
XARRAY wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ VDD VSS dav8t_array

* PRECHARGE
XPRE REN REN_FAR rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ VDD VSS dav8t_precharge

* SENSE
XSA0  rbl0  REN Q0  VDD VSS dav8t_sense
XSA1  rbl1  REN Q1  VDD VSS dav8t_sense
XSA2  rbl2  REN Q2  VDD VSS dav8t_sense
XSA3  rbl3  REN Q3  VDD VSS dav8t_sense
XSA4  rbl4  REN Q4  VDD VSS dav8t_sense
XSA5  rbl5  REN Q5  VDD VSS dav8t_sense
XSA6  rbl6  REN Q6  VDD VSS dav8t_sense
XSA7  rbl7  REN Q7  VDD VSS dav8t_sense
XSA8  rbl8  REN Q8  VDD VSS dav8t_sense
XSA9  rbl9  REN Q9  VDD VSS dav8t_sense
XSA10 rbl10 REN Q10 VDD VSS dav8t_sense
XSA11 rbl11 REN Q11 VDD VSS dav8t_sense
XSA12 rbl12 REN Q12 VDD VSS dav8t_sense
XSA13 rbl13 REN Q13 VDD VSS dav8t_sense
XSA14 rbl14 REN Q14 VDD VSS dav8t_sense
XSA15 rbl15 REN Q15 VDD VSS dav8t_sense

* WRITE DRIVERS
XWD0  WD0  wbl0  wblb0  VDD VSS dav8t_write_driver
XWD1  WD1  wbl1  wblb1  VDD VSS dav8t_write_driver
XWD2  WD2  wbl2  wblb2  VDD VSS dav8t_write_driver
XWD3  WD3  wbl3  wblb3  VDD VSS dav8t_write_driver
XWD4  WD4  wbl4  wblb4  VDD VSS dav8t_write_driver
XWD5  WD5  wbl5  wblb5  VDD VSS dav8t_write_driver
XWD6  WD6  wbl6  wblb6  VDD VSS dav8t_write_driver
XWD7  WD7  wbl7  wblb7  VDD VSS dav8t_write_driver
XWD8  WD8  wbl8  wblb8  VDD VSS dav8t_write_driver
XWD9  WD9  wbl9  wblb9  VDD VSS dav8t_write_driver
XWD10 WD10 wbl10 wblb10 VDD VSS dav8t_write_driver
XWD11 WD11 wbl11 wblb11 VDD VSS dav8t_write_driver
XWD12 WD12 wbl12 wblb12 VDD VSS dav8t_write_driver
XWD13 WD13 wbl13 wblb13 VDD VSS dav8t_write_driver
XWD14 WD14 wbl14 wblb14 VDD VSS dav8t_write_driver
XWD15 WD15 wbl15 wblb15 VDD VSS dav8t_write_driver

.ends dav8t_core
