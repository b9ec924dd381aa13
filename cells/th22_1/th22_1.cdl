* TH22 static NCL gate: X rises when A and B are high, falls when both are low

.SUBCKT th22_1 X A B VDD VSS
*.PININFO X:O A:I B:I VDD:B VSS:B
* go-to-NULL
MP0 p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP1 xb B p1 VDD sg13_lv_pmos w=0.80u l=0.13u
* hold-NULL
MP2 p2 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP3 p2 B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP4 xb X p2 VDD sg13_lv_pmos w=0.80u l=0.13u
* go-to-DATA
MN0 xb A n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.54u l=0.13u
* hold-DATA
MN2 xb X n2 VSS sg13_lv_nmos w=0.54u l=0.13u
MN3 n2 A VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN4 n2 B VSS VSS sg13_lv_nmos w=0.54u l=0.13u
* output inverter
MP5 X xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN5 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
