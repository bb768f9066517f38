* INPUT BUFFER
.subckt dav8t_decoder_input IN OUT VDD VSS
XMP  OUT IN VDD VDD sg13_lv_pmos w=0.60u l=0.13u   ; pin about 2 fF
XMN  OUT IN VSS VSS sg13_lv_nmos w=0.40u l=0.13u   ; drives a true-rail inverter and two NANDs
.ends dav8t_decoder_input

* ADDRESS TRUE RAIL
.subckt dav8t_decoder_address IN OUT VDD VSS
XMP  OUT IN VDD VDD sg13_lv_pmos w=0.80u l=0.13u   ; two NAND inputs, equal rise and fall
XMN  OUT IN VSS VSS sg13_lv_nmos w=0.40u l=0.13u   ; half the PMOS for a centred trip point
.ends dav8t_decoder_address

* PREDECODE NAND
.subckt dav8t_decoder_predecode A B OUT VDD VSS
XMPA OUT A   VDD VDD sg13_lv_pmos w=1.00u l=0.13u  ; deselects, within A's setup ahead of the write enable
XMPB OUT B   VDD VDD sg13_lv_pmos w=1.00u l=0.13u  ; as XMPA
XMNA OUT A   mid VSS sg13_lv_nmos w=1.40u l=0.13u  ; stacked, 8 row gates and 15 fF of drawn line
XMNB mid B   VSS VSS sg13_lv_nmos w=1.40u l=0.13u  ; as XMNA
.ends dav8t_decoder_predecode

* ENABLE INPUT
* The pin drives the active-low enable line directly, so that the path to a
* wordline has four stages on both edges. The line carries 17 row gates.
.subckt dav8t_decoder_enable IN LINE VDD VSS
XMP  LINE IN VDD VDD sg13_lv_pmos w=5.00u l=0.13u  ; closes the wordlines, line up in about 80 ps at ss
XMN  LINE IN VSS VSS sg13_lv_nmos w=4.00u l=0.13u  ; opens them, sized with MP so the opening stays at 0.33 ns
.ends dav8t_decoder_enable

* WRITE ENABLE INPUT
* The write wordlines' opening is not timed against access, so the NMOS is
* small. wen reaches the decoder about 0.15 ns before ren does, so with A at
* its setup limit the opening must wait for the previous row's predecode
* line to deselect it. The drawn predecode lines made that line 0.15 ns
* slower, and with a 2 um NMOS the previous row's write wordline opened in
* full at ss.
.subckt dav8t_decoder_write_enable IN LINE VDD VSS
XMP  LINE IN VDD VDD sg13_lv_pmos w=5.00u l=0.13u  ; closes the write wordlines in 0.32 ns at ss
XMN  LINE IN VSS VSS sg13_lv_nmos w=0.50u l=0.13u  ; opens them 0.2 ns later than 2 um would, after the old row is deselected
.ends dav8t_decoder_write_enable

* ROW GATE AND DRIVER
* The enable device sits next to the output, so that the selected row's stack
* is already charged when the enable line falls. Both edges are timed: the
* close bounds the low phase and the precharge waits for it.
.subckt dav8t_decoder_row PA PB ENB WL VDD VSS
XMPA nora PA   VDD  VDD sg13_lv_pmos w=2.00u l=0.13u  ; wide, loads only the untimed predecode line
XMPB norb PB   nora VDD sg13_lv_pmos w=2.00u l=0.13u  ; as XMPA
XMPE nor  ENB  norb VDD sg13_lv_pmos w=1.20u l=0.13u  ; 17 on the enable line, sets its load
XMNA nor  PA   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u  ; minimum, only holds an unselected row
XMNB nor  PB   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u  ; as XMNA
XMNE nor  ENB  VSS  VSS sg13_lv_nmos w=0.80u l=0.13u  ; starts the close, wider only loads the enable line
XMP1 drv  nor  VDD  VDD sg13_lv_pmos w=1.40u l=0.13u  ; closing edge into the wordline inverter
XMN1 drv  nor  VSS  VSS sg13_lv_nmos w=1.30u l=0.13u  ; opening edge, against the wider XMP1
XMP2 WL   drv  VDD  VDD sg13_lv_pmos w=3.20u l=0.13u  ; about 25 fF of wordline at fanout 3
XMN2 WL   drv  VSS  VSS sg13_lv_nmos w=2.40u l=0.13u  ; closes the wordline, holds an unselected one against its drawn neighbour
.ends dav8t_decoder_row

* ENABLE RETURNS
* A row gate that is always addressed sits at the far end of the enable line
* and drives a copy of a wordline's gates and wire. A buffer follows it, so
* that the return falls a buffer delay after the slowest real wordline. The
* wire is drawn in the layout, a wordline's metal at its length, so it comes
* in with the extraction.
.subckt dav8t_decoder_read_return ENB FAR VDD VSS
XROW VSS VSS ENB wl VDD VSS dav8t_decoder_row
XMLOAD VSS wl VSS VSS sg13_lv_nmos w=8.00u l=0.13u  ; gate area of 16 read access devices
XMP1 mid  wl  VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; minimum, adds little to the copied load
XMN1 mid  wl  VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; minimum, adds little to the copied load
XMP2 FAR  mid VDD VDD sg13_lv_pmos w=1.00u l=0.13u  ; one latch-enable input and wire
XMN2 FAR  mid VSS VSS sg13_lv_nmos w=0.50u l=0.13u  ; half the PMOS for a centred trip point
.ends dav8t_decoder_read_return

.subckt dav8t_decoder_write_return ENB FAR VDD VSS
XROW VSS VSS ENB wl VDD VSS dav8t_decoder_row
XMLOAD VSS wl VSS VSS sg13_lv_nmos w=9.60u l=0.13u  ; gate area of 32 write access devices
XMP1 mid  wl  VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; minimum, adds little to the copied load
XMN1 mid  wl  VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; minimum, adds little to the copied load
XMP2 FAR  mid VDD VDD sg13_lv_pmos w=1.00u l=0.13u  ; one latch-enable input and wire
XMN2 FAR  mid VSS VSS sg13_lv_nmos w=0.50u l=0.13u  ; half the PMOS for a centred trip point
.ends dav8t_decoder_write_return

.subckt dav8t_decoder A0 A1 A2 A3 REN WEN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10
+ RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12
+ WWL13 WWL14 WWL15 REN_FAR WEN_FAR VDD VSS

* INPUT BUFFERS
XIA0 A0 addr0_n VDD VSS dav8t_decoder_input
XIA1 A1 addr1_n VDD VSS dav8t_decoder_input
XIA2 A2 addr2_n VDD VSS dav8t_decoder_input
XIA3 A3 addr3_n VDD VSS dav8t_decoder_input

XTRUE0 addr0_n addr0 VDD VSS dav8t_decoder_address
XTRUE1 addr1_n addr1 VDD VSS dav8t_decoder_address
XTRUE2 addr2_n addr2 VDD VSS dav8t_decoder_address
XTRUE3 addr3_n addr3 VDD VSS dav8t_decoder_address

* PREDECODERS
* low0 to low3 decode A1:A0 and high0 to high3 decode A3:A2, all active low.
XLOW0  addr1_n addr0_n low0  VDD VSS dav8t_decoder_predecode
XLOW1  addr1_n addr0   low1  VDD VSS dav8t_decoder_predecode
XLOW2  addr1   addr0_n low2  VDD VSS dav8t_decoder_predecode
XLOW3  addr1   addr0   low3  VDD VSS dav8t_decoder_predecode
XHIGH0 addr3_n addr2_n high0 VDD VSS dav8t_decoder_predecode
XHIGH1 addr3_n addr2   high1 VDD VSS dav8t_decoder_predecode
XHIGH2 addr3   addr2_n high2 VDD VSS dav8t_decoder_predecode
XHIGH3 addr3   addr2   high3 VDD VSS dav8t_decoder_predecode

* ENABLE LINES
XEREN REN ren_line_n VDD VSS dav8t_decoder_enable
XEWEN WEN wen_line_n VDD VSS dav8t_decoder_write_enable

* READ WORDLINES
XR0  low0 high0 ren_line_n RWL0  VDD VSS dav8t_decoder_row
XR1  low1 high0 ren_line_n RWL1  VDD VSS dav8t_decoder_row
XR2  low2 high0 ren_line_n RWL2  VDD VSS dav8t_decoder_row
XR3  low3 high0 ren_line_n RWL3  VDD VSS dav8t_decoder_row
XR4  low0 high1 ren_line_n RWL4  VDD VSS dav8t_decoder_row
XR5  low1 high1 ren_line_n RWL5  VDD VSS dav8t_decoder_row
XR6  low2 high1 ren_line_n RWL6  VDD VSS dav8t_decoder_row
XR7  low3 high1 ren_line_n RWL7  VDD VSS dav8t_decoder_row
XR8  low0 high2 ren_line_n RWL8  VDD VSS dav8t_decoder_row
XR9  low1 high2 ren_line_n RWL9  VDD VSS dav8t_decoder_row
XR10 low2 high2 ren_line_n RWL10 VDD VSS dav8t_decoder_row
XR11 low3 high2 ren_line_n RWL11 VDD VSS dav8t_decoder_row
XR12 low0 high3 ren_line_n RWL12 VDD VSS dav8t_decoder_row
XR13 low1 high3 ren_line_n RWL13 VDD VSS dav8t_decoder_row
XR14 low2 high3 ren_line_n RWL14 VDD VSS dav8t_decoder_row
XR15 low3 high3 ren_line_n RWL15 VDD VSS dav8t_decoder_row

* WRITE WORDLINES
XW0  low0 high0 wen_line_n WWL0  VDD VSS dav8t_decoder_row
XW1  low1 high0 wen_line_n WWL1  VDD VSS dav8t_decoder_row
XW2  low2 high0 wen_line_n WWL2  VDD VSS dav8t_decoder_row
XW3  low3 high0 wen_line_n WWL3  VDD VSS dav8t_decoder_row
XW4  low0 high1 wen_line_n WWL4  VDD VSS dav8t_decoder_row
XW5  low1 high1 wen_line_n WWL5  VDD VSS dav8t_decoder_row
XW6  low2 high1 wen_line_n WWL6  VDD VSS dav8t_decoder_row
XW7  low3 high1 wen_line_n WWL7  VDD VSS dav8t_decoder_row
XW8  low0 high2 wen_line_n WWL8  VDD VSS dav8t_decoder_row
XW9  low1 high2 wen_line_n WWL9  VDD VSS dav8t_decoder_row
XW10 low2 high2 wen_line_n WWL10 VDD VSS dav8t_decoder_row
XW11 low3 high2 wen_line_n WWL11 VDD VSS dav8t_decoder_row
XW12 low0 high3 wen_line_n WWL12 VDD VSS dav8t_decoder_row
XW13 low1 high3 wen_line_n WWL13 VDD VSS dav8t_decoder_row
XW14 low2 high3 wen_line_n WWL14 VDD VSS dav8t_decoder_row
XW15 low3 high3 wen_line_n WWL15 VDD VSS dav8t_decoder_row

* FAR-END RETURNS
XFREN ren_line_n REN_FAR VDD VSS dav8t_decoder_read_return
XFWEN wen_line_n WEN_FAR VDD VSS dav8t_decoder_write_return

.ends dav8t_decoder
