.subckt dav8t_sense RBL REN Q VDD VSS

* SKEWED INVERTER
* Trips near 0.57 VDD, so a read of 1 needs only half the swing of the
* read bitline while a read of 0 keeps 0.4 VDD of margin.
XMSP  s    RBL  VDD  VDD  sg13_lv_pmos w=1.50u l=0.13u   ; ten times MSN raises the trip point
XMSN  s    RBL  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u   ; minimum, slow fall only in precharge

* CONDITIONAL KEEPER
* On while the bitline reads high. About 2 uA at ss -40 C (under 5% of the
* read current) and over 1 uA at ff 85 C, against 15 nA of port leakage.
XMK   RBL  s    VDD  VDD  sg13_lv_pmos w=0.15u l=1.00u   ; long channel sets the hold current

* ENABLE BUFFER
XMEP1 renb REN  VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u   ; one small gate on the ren net
XMEN1 renb REN  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u   ; half the PMOS for a centred trip point
XMEP2 reni renb VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u   ; reni, two gates of the latch
XMEN2 reni renb VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u   ; half the PMOS for a centred trip point

* TRANSPARENT LATCH
* Open while ren is high. It closes two gates after ren falls, well before
* the precharged bitline brings s back down through MSN.
XMLP1 l1   s    VDD  VDD  sg13_lv_pmos w=1.20u l=0.13u   ; clocked inverter, stacked, drives ln and the output gate
XMLP2 ln   renb l1   VDD  sg13_lv_pmos w=1.20u l=0.13u   ; as MLP1, in series with it
XMLN2 ln   reni l2   VSS  sg13_lv_nmos w=0.80u l=0.13u   ; ln falls on a read of 1, the critical edge
XMLN1 l2   s    VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u   ; as MLN2, in series with it
XMQP  lq   ln   VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u   ; small, drives only the feedback pair
XMQN  lq   ln   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u   ; minimum, half the PMOS
XMFP1 f1   lq   VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u   ; weak feedback, holds only
XMFP2 ln   reni f1   VDD  sg13_lv_pmos w=0.15u l=0.13u   ; weak feedback, off while the latch is open
XMFN2 ln   renb f2   VSS  sg13_lv_nmos w=0.15u l=0.13u   ; weak feedback, off while the latch is open
XMFN1 f2   lq   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u   ; weak feedback, holds only

* OUTPUT BUFFER
XMOP  Q    ln   VDD  VDD  sg13_lv_pmos w=1.60u l=0.13u   ; 10 fF of wire and a kit gate
XMON  Q    ln   VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u   ; Q's fall is not timed (Q is 0 as every read opens), so small to load ln lightly

.ends dav8t_sense
