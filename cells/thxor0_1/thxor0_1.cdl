* THxor0 static NCL gate: X rises when AB + CD, falls when all inputs are low
*
* The pull-down is AB + CD + X(A+B+C+D), and the pull-up is its dual,
* (X' + A'B'C'D')(A'+B')(C'+D'). The count is 20 transistors, as in Table I of
* "Multi-Threshold Asynchronous Circuit Design for Ultra-Low Power". The pull-up's
* parallel pairs MP5 to MP8 serve both go-to-NULL and hold-NULL, and the series devices are
* stacked in the order for which a device order exists with one gate net in every column
* of both rows.

.SUBCKT thxor0_1 X A B C D VDD VSS
*.PININFO X:O A:I B:I C:I D:I VDD:B VSS:B
* hold-NULL
MP0 h1 X VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* go-to-NULL
MP1 p1 C VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP2 p2 D p1 VDD sg13_lv_pmos w=0.80u l=0.13u
MP3 p3 A p2 VDD sg13_lv_pmos w=0.80u l=0.13u
MP4 h1 B p3 VDD sg13_lv_pmos w=0.80u l=0.13u
* go-to-NULL and hold-NULL, shared
MP5 h2 A h1 VDD sg13_lv_pmos w=0.80u l=0.13u
MP6 h2 B h1 VDD sg13_lv_pmos w=0.80u l=0.13u
MP7 xb C h2 VDD sg13_lv_pmos w=0.80u l=0.13u
MP8 xb D h2 VDD sg13_lv_pmos w=0.80u l=0.13u
* hold-DATA
MN0 m X VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN1 xb A m VSS sg13_lv_nmos w=0.54u l=0.13u
MN2 xb B m VSS sg13_lv_nmos w=0.54u l=0.13u
MN3 xb C m VSS sg13_lv_nmos w=0.54u l=0.13u
MN4 xb D m VSS sg13_lv_nmos w=0.54u l=0.13u
* go-to-DATA
MN5 xb B n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN6 n1 A VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN7 xb D n2 VSS sg13_lv_nmos w=0.54u l=0.13u
MN8 n2 C VSS VSS sg13_lv_nmos w=0.54u l=0.13u
* output inverter
MP9 X xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN9 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
