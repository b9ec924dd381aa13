* TH23 static NCL gate: X rises when two of A, B, C are high, falls when all are low

.SUBCKT th23_1 X A B C VDD VSS
*.PININFO X:O A:I B:I C:I VDD:B VSS:B
* go-to-NULL chain A-B-C, with MP3 beside C for the hold A'B'X'
MP0 p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP1 p2 B p1 VDD sg13_lv_pmos w=0.80u l=0.13u
MP2 xb C p2 VDD sg13_lv_pmos w=0.80u l=0.13u
* hold-NULL
MP3 xb X p2 VDD sg13_lv_pmos w=0.80u l=0.13u
MP4 p3 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP5 p3 B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP6 p4 C p3 VDD sg13_lv_pmos w=0.80u l=0.13u
MP7 xb X p4 VDD sg13_lv_pmos w=0.80u l=0.13u
* go-to-DATA and hold-DATA, the dual of the pull-up: (A + B + CX)(AB + C + X)
MN0 xb A n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN1 xb B n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN2 xb C n2 VSS sg13_lv_nmos w=0.54u l=0.13u
MN3 n2 X n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN4 n1 A n3 VSS sg13_lv_nmos w=0.54u l=0.13u
MN5 n3 B VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN6 n1 C VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN7 n1 X VSS VSS sg13_lv_nmos w=0.54u l=0.13u
* output inverter
MP8 X xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN8 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
