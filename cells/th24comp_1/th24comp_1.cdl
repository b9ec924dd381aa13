* TH24comp static NCL gate: X rises when (A + B)(C + D), falls when all inputs are low
*
* The pull-down S + X(A+B+C+D) with S = (A+B)(C+D) is written as (A+B)(C+D+X) + X(C+D),
* so that X(A+B) takes no devices of its own, and C and D sit on the xb side of X in X(C+D).
* The pull-up is A'B'(X' + C'D') + X'C'D' rather than the dual of the pull-down. It conducts
* in exactly the states where the pull-down does not, and every input gates as many PMOS as
* NMOS. The count is 18 transistors, as in Table I of
* "Multi-Threshold Asynchronous Circuit Design for Ultra-Low Power".
* Both networks then have a device order with one gate net per column that keeps A and B
* near the end of the cell, away from the Metal2 jumpers, where a block router can land on
* them at every track phase and orientation.
* MP0, MP1, MN0 and MN1 serve a go-to and a hold path, MP3, MP4, MN2 and MN3 only a go-to
* path, and the other devices of the two networks only Hold-NULL or Hold-DATA.

.SUBCKT th24comp_1 X A B C D VDD VSS
*.PININFO X:O A:I B:I C:I D:I VDD:B VSS:B
* pull-up: go-to-NULL A'B'C'D' and hold-NULL X'(A'B' + C'D')
MP0 p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP1 h B p1 VDD sg13_lv_pmos w=0.80u l=0.13u
MP2 xb X h VDD sg13_lv_pmos w=0.80u l=0.13u
MP3 p2 C h VDD sg13_lv_pmos w=0.80u l=0.13u
MP4 xb D p2 VDD sg13_lv_pmos w=0.80u l=0.13u
MP5 p3 X VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP6 p4 C p3 VDD sg13_lv_pmos w=0.80u l=0.13u
MP7 xb D p4 VDD sg13_lv_pmos w=0.80u l=0.13u
* pull-down: go-to-DATA (A+B)(C+D) and hold-DATA X(A+B+C+D)
MN0 xb A n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN1 xb B n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN2 n1 C VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN3 n1 D VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN4 n1 X VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN5 n2 X VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN6 xb C n2 VSS sg13_lv_nmos w=0.54u l=0.13u
MN7 xb D n2 VSS sg13_lv_nmos w=0.54u l=0.13u
* output inverter
MP8 X xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN8 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
