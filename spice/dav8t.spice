.subckt dav8t CLK RST_N EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* CONTROLLER
* Routed by the stock OpenROAD flow. make ctrl writes its netlist with
* write_cdl, which sorts the ports by name, so D10 to D15 come before D1.
XCTRL A0 A1 A2 A3 CLK
+ D0 D10 D11 D12 D13 D14 D15 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ EN ren_far RST_N WE wen_far addr0 addr1 addr2 addr3 ren
+ wdata0 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9
+ wen VDD VSS dav8t_ctrl

* ROW DECODER
XDEC addr0 addr1 addr2 addr3 ren wen
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ren_far wen_far VDD VSS dav8t_decoder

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
XPRE ren ren_far rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ VDD VSS dav8t_precharge

* SENSE
XSA0  rbl0  ren Q0  VDD VSS dav8t_sense
XSA1  rbl1  ren Q1  VDD VSS dav8t_sense
XSA2  rbl2  ren Q2  VDD VSS dav8t_sense
XSA3  rbl3  ren Q3  VDD VSS dav8t_sense
XSA4  rbl4  ren Q4  VDD VSS dav8t_sense
XSA5  rbl5  ren Q5  VDD VSS dav8t_sense
XSA6  rbl6  ren Q6  VDD VSS dav8t_sense
XSA7  rbl7  ren Q7  VDD VSS dav8t_sense
XSA8  rbl8  ren Q8  VDD VSS dav8t_sense
XSA9  rbl9  ren Q9  VDD VSS dav8t_sense
XSA10 rbl10 ren Q10 VDD VSS dav8t_sense
XSA11 rbl11 ren Q11 VDD VSS dav8t_sense
XSA12 rbl12 ren Q12 VDD VSS dav8t_sense
XSA13 rbl13 ren Q13 VDD VSS dav8t_sense
XSA14 rbl14 ren Q14 VDD VSS dav8t_sense
XSA15 rbl15 ren Q15 VDD VSS dav8t_sense

* WRITE DRIVERS
XWD0  wdata0  wbl0  wblb0  VDD VSS dav8t_write_driver
XWD1  wdata1  wbl1  wblb1  VDD VSS dav8t_write_driver
XWD2  wdata2  wbl2  wblb2  VDD VSS dav8t_write_driver
XWD3  wdata3  wbl3  wblb3  VDD VSS dav8t_write_driver
XWD4  wdata4  wbl4  wblb4  VDD VSS dav8t_write_driver
XWD5  wdata5  wbl5  wblb5  VDD VSS dav8t_write_driver
XWD6  wdata6  wbl6  wblb6  VDD VSS dav8t_write_driver
XWD7  wdata7  wbl7  wblb7  VDD VSS dav8t_write_driver
XWD8  wdata8  wbl8  wblb8  VDD VSS dav8t_write_driver
XWD9  wdata9  wbl9  wblb9  VDD VSS dav8t_write_driver
XWD10 wdata10 wbl10 wblb10 VDD VSS dav8t_write_driver
XWD11 wdata11 wbl11 wblb11 VDD VSS dav8t_write_driver
XWD12 wdata12 wbl12 wblb12 VDD VSS dav8t_write_driver
XWD13 wdata13 wbl13 wblb13 VDD VSS dav8t_write_driver
XWD14 wdata14 wbl14 wblb14 VDD VSS dav8t_write_driver
XWD15 wdata15 wbl15 wblb15 VDD VSS dav8t_write_driver

* ESTIMATED WIRE LOADS
* At 0.12 fF/um for a minimum line between two neighbours. ren runs past the
* decoder, the precharge row and all 16 sense blocks (about 100 um); the
* other controller outputs cross half the macro (about 40 um).
CWREN    ren     VSS 12f
CWWEN    wen     VSS 5f
CWRENF   ren_far VSS 5f
CWWENF   wen_far VSS 5f
CWADDR0  addr0   VSS 5f
CWADDR1  addr1   VSS 5f
CWADDR2  addr2   VSS 5f
CWADDR3  addr3   VSS 5f
CWDATA0  wdata0  VSS 5f
CWDATA1  wdata1  VSS 5f
CWDATA2  wdata2  VSS 5f
CWDATA3  wdata3  VSS 5f
CWDATA4  wdata4  VSS 5f
CWDATA5  wdata5  VSS 5f
CWDATA6  wdata6  VSS 5f
CWDATA7  wdata7  VSS 5f
CWDATA8  wdata8  VSS 5f
CWDATA9  wdata9  VSS 5f
CWDATA10 wdata10 VSS 5f
CWDATA11 wdata11 VSS 5f
CWDATA12 wdata12 VSS 5f
CWDATA13 wdata13 VSS 5f
CWDATA14 wdata14 VSS 5f
CWDATA15 wdata15 VSS 5f

.ends dav8t
