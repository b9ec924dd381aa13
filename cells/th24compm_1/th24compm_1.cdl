* TH24comp sleep-gated (MTNCL) gate: X = (A + B)(C + D) while SLEEP is low, X low while SLEEP is high
*
* The header, keeper and output stage are those of th22m_1 and th23m_1, chosen by the
* output-stage sweep (study "Static NCL against sleep-gated MTNCL on SG13G2", section
* "Output-stage sweep"). MP4 parallels the pull-up network and holds ns at VDD in sleep,
* with its gate on X for the reasons given in th22m_1. The count is 15 transistors, as in
* Table I of "Multi-Threshold Asynchronous Circuit Design for Ultra-Low Power".

.SUBCKT th24compm_1 X A B C D SLEEP VDD VSS
*.PININFO X:O A:I B:I C:I D:I SLEEP:I VDD:B VSS:B
* hold-NULL (pull-up): A'B' + C'D'
MP0 p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP1 ns B p1 VDD sg13_lv_pmos w=0.80u l=0.13u
MP2 p2 C VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP3 ns D p2 VDD sg13_lv_pmos w=0.80u l=0.13u
MP4 ns X VDD VDD sg13_lv_pmos w=0.40u l=0.13u
* sleep header
MP5 xb SLEEP ns VDD sg13_lv_pmos w=0.50u l=0.13u
* go-to-DATA (pull-down): (A + B)(C + D), and its sleep device
MN0 xb A n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN1 xb B n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN2 n1 C VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN3 n1 D VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN4 xb SLEEP VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* output stage with its own header and sleep device, 0.32 um pull-up for the wake limit
MP6 nv xb VDD VDD sg13_lv_pmos w=0.32u l=0.13u
MP7 X SLEEP nv VDD sg13_lv_pmos w=0.32u l=0.13u
MN5 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN6 X SLEEP VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
