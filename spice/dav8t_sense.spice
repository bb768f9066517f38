.subckt dav8t_sense RBL REN Q VDD VSS

* SKEWED INVERTER
* Trips at 0.53 to 0.58 VDD over the corners, so a read of 1 needs only half
* the swing of the read bitline while a read of 0 keeps 0.4 VDD of margin.
XMSP  s    RBL  VDD  VDD  sg13_lv_pmos w=1.50u l=0.13u   ; ten times MSN raises the trip point
XMSN  s    RBL  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u   ; minimum, slow fall only in precharge

* CONDITIONAL KEEPER
* On while the bitline reads high. MK2 sets the current and MK1 only switches
* it, so s sees one minimum gate. With s low and RBL at VDD/2 it gives 3.7 uA
* at ss and 4.9 uA at sf, -40 C, 7% and 8% of the read current, against 5 to
* 14 nA of leakage from 16 read ports at fs and ff, 85 C.
XMK1  kn   s    VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u   ; minimum gate on s
XMK2  RBL  VSS  kn   VDD  sg13_lv_pmos w=0.15u l=1.00u   ; always on, long channel sets the hold current

* ENABLE BUFFER
XMEP1 renb REN  VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u   ; one small gate on the ren net
XMEN1 renb REN  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u   ; half the PMOS for a centred trip point
XMEP2 reni renb VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u   ; opens MLN2 long before the wordline
XMEN2 reni renb VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u   ; half the PMOS for a centred trip point

* TRANSPARENT LATCH
* Open while ren is high. The s devices sit next to ln and the enable devices
* next to the rails, because s arrives last and then moves ln alone. When the
* latch closes on a 1 and the precharge pulls s down, MLP1 shares l1 with ln,
* which moves ln by under 5 mV at ss and ff.
XMLP2 l1   renb VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u   ; raises ln as the latch opens, well ahead of any read of 1
XMLP1 ln   s    l1   VDD  sg13_lv_pmos w=0.60u l=0.13u   ; small, keeps the load on s light
XMLN1 ln   s    l2   VSS  sg13_lv_nmos w=1.60u l=0.13u   ; ln falls on a read of 1, the critical edge
XMLN2 l2   reni VSS  VSS  sg13_lv_nmos w=1.60u l=0.13u   ; as MLN1, in series with it
XMQP  lq   ln   VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u   ; minimum, drives only the feedback pair
XMQN  lq   ln   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u   ; minimum, drives only the feedback pair
XMFP1 f1   lq   VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u   ; weak feedback, holds only
XMFP2 ln   reni f1   VDD  sg13_lv_pmos w=0.15u l=0.13u   ; weak feedback, off while the latch is open
XMFN2 ln   renb f2   VSS  sg13_lv_nmos w=0.15u l=0.13u   ; weak feedback, off while the latch is open
XMFN1 f2   lq   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u   ; weak feedback, holds only

* OUTPUT BUFFER
XMOP  Q    ln   VDD  VDD  sg13_lv_pmos w=2.40u l=0.13u   ; 10 fF of wire and a kit gate
XMON  Q    ln   VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u   ; Q falls as the latch opens, ahead of any read, so small to load ln lightly

.ends dav8t_sense
