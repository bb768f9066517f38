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

* CORE
XCORE addr0 addr1 addr2 addr3 ren wen ren_far wen_far
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS dav8t_core

* ESTIMATED WIRE LOADS
* The controller is not yet placed beside the core, so its wires to the
* core are estimates at 0.12 fF/um for a minimum line between two
* neighbours. ren keeps the 12 fF of its whole run although the part inside
* the core is now drawn, because its driver may sit anywhere in the
* controller until the controller is routed. The other enables and the
* address cross about 40 um. Each write-data line runs along the
* write-driver row, 30 um plus 4.23 um a column.
CWREN    ren     VSS 12f
CWWEN    wen     VSS 5f
CWRENF   ren_far VSS 5f
CWWENF   wen_far VSS 5f
CWADDR0  addr0   VSS 5f
CWADDR1  addr1   VSS 5f
CWADDR2  addr2   VSS 5f
CWADDR3  addr3   VSS 5f
CWDATA0  wdata0  VSS 3.6f
CWDATA1  wdata1  VSS 4.1f
CWDATA2  wdata2  VSS 4.6f
CWDATA3  wdata3  VSS 5.1f
CWDATA4  wdata4  VSS 5.6f
CWDATA5  wdata5  VSS 6.1f
CWDATA6  wdata6  VSS 6.6f
CWDATA7  wdata7  VSS 7.2f
CWDATA8  wdata8  VSS 7.7f
CWDATA9  wdata9  VSS 8.2f
CWDATA10 wdata10 VSS 8.7f
CWDATA11 wdata11 VSS 9.2f
CWDATA12 wdata12 VSS 9.7f
CWDATA13 wdata13 VSS 10.2f
CWDATA14 wdata14 VSS 10.7f
CWDATA15 wdata15 VSS 11.2f

.ends dav8t
