* th23m_1 with an output stage woken late, X = NOR(xb, SLEEP, sd), in extracted form
* sd is SLEEP delayed by two inverters inside the cell (SLEEP -> s1 -> sd)
.subckt th23m_1 X A B C SLEEP VDD VSS
XMP0 p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP1 p1 B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMP2 ns C p1 VDD sg13_lv_pmos w=0.80u l=0.13u
XMP3 p2 A p1 VDD sg13_lv_pmos w=0.80u l=0.13u
XMP4 ns B p2 VDD sg13_lv_pmos w=0.80u l=0.13u
XMP5 ns X VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XMP6 xb SLEEP ns VDD sg13_lv_pmos w=0.80u l=0.13u
XMN0 xb A n1 VSS sg13_lv_nmos w=0.54u l=0.13u
XMN1 n1 B VSS VSS sg13_lv_nmos w=0.54u l=0.13u
XMN2 xb C n2 VSS sg13_lv_nmos w=0.54u l=0.13u
XMN3 n2 A VSS VSS sg13_lv_nmos w=0.54u l=0.13u
XMN4 n2 B VSS VSS sg13_lv_nmos w=0.54u l=0.13u
XMN5 xb SLEEP VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP9 nb sd VDD VDD sg13_lv_pmos w=0.32u l=0.13u
XMP8 na SLEEP nb VDD sg13_lv_pmos w=0.32u l=0.13u
XMP7 X xb na VDD sg13_lv_pmos w=0.32u l=0.13u
XMN6 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN7 X SLEEP VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN8 X sd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP10 s1p SLEEP VDD VDD sg13_lv_pmos w=0.32u l=0.13u
XMP11 s1 SLEEP s1p VDD sg13_lv_pmos w=0.32u l=0.13u
XMN9 s1 SLEEP VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP12 sd s1 VDD VDD sg13_lv_pmos w=0.32u l=0.13u
XMN10 sd s1 sdn VSS sg13_lv_nmos w=0.30u l=0.13u
XMN11 sdn s1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends th23m_1
