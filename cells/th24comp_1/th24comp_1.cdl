* TH24comp static NCL gate: X rises when (A + B)(C + D), falls when all inputs are low
*
* The pull-down S + X(A+B+C+D) with S = (A+B)(C+D) is written as (A+B)(C+D+X) + X(C+D),
* so that X(A+B) takes no devices of its own, and the pull-up is its dual,
* (A'B' + C'D'X')(X' + C'D'). The count is 18 transistors, as in Table I of
* "Multi-Threshold Asynchronous Circuit Design for Ultra-Low Power".
* MN4 and MP2 serve Hold-DATA and Hold-NULL, and the devices beside them serve both
* a go-to and a hold path.

.SUBCKT th24comp_1 X A B C D VDD VSS
*.PININFO X:O A:I B:I C:I D:I VDD:B VSS:B
* pull-up: go-to-NULL A'B'C'D' and hold-NULL X'(A'B' + C'D')
MP0 h X VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP1 p1 C VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP2 h D p1 VDD sg13_lv_pmos w=0.80u l=0.13u
MP3 p2 A h VDD sg13_lv_pmos w=0.80u l=0.13u
MP4 xb B p2 VDD sg13_lv_pmos w=0.80u l=0.13u
MP5 p3 C h VDD sg13_lv_pmos w=0.80u l=0.13u
MP6 p4 D p3 VDD sg13_lv_pmos w=0.80u l=0.13u
MP7 xb X p4 VDD sg13_lv_pmos w=0.80u l=0.13u
* pull-down: go-to-DATA (A+B)(C+D) and hold-DATA X(A+B+C+D)
MN0 xb A n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN1 xb B n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN2 n1 C VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN3 n1 D VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN4 n1 X VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN5 xb X n2 VSS sg13_lv_nmos w=0.54u l=0.13u
MN6 n2 C VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN7 n2 D VSS VSS sg13_lv_nmos w=0.54u l=0.13u
* output inverter
MP8 X xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN8 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
