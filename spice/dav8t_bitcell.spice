.subckt dav8t_bitcell WBL WBLB WWL RBL RWL VDDA VSS

* STORAGE CORE
* Reads never pass through the core, so no cell ratio is needed and the
* pull-downs only have to hold against the write access devices' leakage.
XMP1  q   qb  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u   ; minimum, loses to MA1 in a write
XMN1  q   qb  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   ; twice MP1 for a centred trip point
XMP2  qb  q   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u   ; minimum, loses to MA2 in a write
XMN2  qb  q   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   ; twice MP2 for a centred trip point

* WRITE ACCESS
XMA1  WBL  WWL q   VSS sg13_lv_nmos w=0.30u l=0.13u    ; pulls q low through MP1, sets write margin
XMA2  WBLB WWL qb  VSS sg13_lv_nmos w=0.30u l=0.13u    ; pulls qb low through MP2, sets write margin

* READ BUFFER
* The buffer hangs on q by its gate alone, so a read cannot upset the cell.
XMRD  rn   q   VSS VSS sg13_lv_nmos w=0.50u l=0.13u    ; read current at ss -40 C with MRA
XMRA  RBL  RWL rn  VSS sg13_lv_nmos w=0.50u l=0.13u    ; equal to MRD, one RBL contact a cell

.ends dav8t_bitcell
