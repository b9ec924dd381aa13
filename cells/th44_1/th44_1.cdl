* TH44 static NCL gate: X rises when A, B, C and D are all high, falls when all are low
*
* Go-to-NULL and Hold-NULL share the parallel PMOS MP0 to MP3, and Go-to-DATA and Hold-DATA
* share the parallel NMOS MN0 to MN3. The pull-up is (A'+B'+C'+D')(X' + A'B'C'D'), which is
* A'B'C'D' + X'(A'+B'+C'+D') exactly, and the pull-down is its dual. The count is 20
* transistors, as in Table I of "Multi-Threshold Asynchronous Circuit Design for Ultra-Low
* Power", but every input now gates one shared and one chain device in each network, so
* a device order exists in which every column carries one gate net through both rows.
* The go-to paths are one device deeper (five in series) than in the unshared gate.

.SUBCKT th44_1 X A B C D VDD VSS
*.PININFO X:O A:I B:I C:I D:I VDD:B VSS:B
* go-to-NULL and hold-NULL, shared
MP0 h A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP1 h B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP2 h C VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP3 h D VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* go-to-NULL
MP4 p1 A h VDD sg13_lv_pmos w=0.80u l=0.13u
MP5 p2 B p1 VDD sg13_lv_pmos w=0.80u l=0.13u
MP6 p3 C p2 VDD sg13_lv_pmos w=0.80u l=0.13u
MP7 xb D p3 VDD sg13_lv_pmos w=0.80u l=0.13u
* hold-NULL
MP8 xb X h VDD sg13_lv_pmos w=0.80u l=0.13u
* go-to-DATA and hold-DATA, shared
MN0 m A VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN1 m B VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN2 m C VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN3 m D VSS VSS sg13_lv_nmos w=0.54u l=0.13u
* go-to-DATA
MN4 n1 A m VSS sg13_lv_nmos w=0.54u l=0.13u
MN5 n2 B n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN6 n3 C n2 VSS sg13_lv_nmos w=0.54u l=0.13u
MN7 xb D n3 VSS sg13_lv_nmos w=0.54u l=0.13u
* hold-DATA
MN8 xb X m VSS sg13_lv_nmos w=0.54u l=0.13u
* output inverter
MP9 X xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN9 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
