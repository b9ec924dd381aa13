* THand0 static NCL gate: X rises when AB + BC + AD, falls when all inputs are low
*
* The pull-down S + X(A+B+C+D) with S = AB + BC + AD is written as
* (A+C)(B+X) + (B+D)(A+X), whose products are exactly those of S and of X with each
* input, and the pull-up is its dual, (A'C' + B'X')(B'D' + A'X'). Every device serves a
* go-to and a hold path at once. The series pairs are stacked in the order for which a device
* order exists with one gate net in every column of both rows. The count is 18 transistors, against 19 in Table I of
* "Multi-Threshold Asynchronous Circuit Design for Ultra-Low Power".

.SUBCKT thand0_1 X A B C D VDD VSS
*.PININFO X:O A:I B:I C:I D:I VDD:B VSS:B
* pull-up: go-to-NULL A'B'C'D' and hold-NULL X'(A'B' + A'C' + B'D')
MP0 p1 C VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP1 h A p1 VDD sg13_lv_pmos w=0.80u l=0.13u
MP2 p2 B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP3 h X p2 VDD sg13_lv_pmos w=0.80u l=0.13u
MP4 p3 B h VDD sg13_lv_pmos w=0.80u l=0.13u
MP5 xb D p3 VDD sg13_lv_pmos w=0.80u l=0.13u
MP6 p4 X h VDD sg13_lv_pmos w=0.80u l=0.13u
MP7 xb A p4 VDD sg13_lv_pmos w=0.80u l=0.13u
* pull-down: go-to-DATA AB + BC + AD and hold-DATA X(A+B+C+D)
MN0 xb A n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN1 xb C n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN3 n1 X VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN4 xb B n2 VSS sg13_lv_nmos w=0.54u l=0.13u
MN5 xb D n2 VSS sg13_lv_nmos w=0.54u l=0.13u
MN6 n2 A VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN7 n2 X VSS VSS sg13_lv_nmos w=0.54u l=0.13u
* output inverter
MP8 X xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN8 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
