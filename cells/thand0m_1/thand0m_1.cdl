* THand0 sleep-gated (MTNCL) gate: X = AB + BC + AD while SLEEP is low, X low while SLEEP is high
*
* The header, keeper and output stage are those of th22m_1 and th23m_1, chosen by the
* output-stage sweep (study "Static NCL against sleep-gated MTNCL on SG13G2", section
* "Output-stage sweep"). MP5 parallels the pull-up network and holds ns at VDD in sleep,
* with its gate on X for the reasons given in th22m_1. The count is 17 transistors.

.SUBCKT thand0m_1 X A B C D SLEEP VDD VSS
*.PININFO X:O A:I B:I C:I D:I SLEEP:I VDD:B VSS:B
* hold-NULL (pull-up): (A'+D')(B' + A'C')
MP0 p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP1 p1 D VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP2 ns B p1 VDD sg13_lv_pmos w=0.80u l=0.13u
MP3 p2 A p1 VDD sg13_lv_pmos w=0.80u l=0.13u
MP4 ns C p2 VDD sg13_lv_pmos w=0.80u l=0.13u
MP5 ns X VDD VDD sg13_lv_pmos w=0.40u l=0.13u
* sleep header
MP6 xb SLEEP ns VDD sg13_lv_pmos w=0.50u l=0.13u
* go-to-DATA (pull-down): B(A + C) + AD
MN0 xb B n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN1 n1 A VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN2 n1 C VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN3 xb A n2 VSS sg13_lv_nmos w=0.54u l=0.13u
MN4 n2 D VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN5 xb SLEEP VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* output stage with its own header and sleep device, 0.32 um pull-up for the wake limit
MP7 nv xb VDD VDD sg13_lv_pmos w=0.32u l=0.13u
MP8 X SLEEP nv VDD sg13_lv_pmos w=0.32u l=0.13u
MN6 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN7 X SLEEP VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
