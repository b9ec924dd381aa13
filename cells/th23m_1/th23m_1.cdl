* TH23 sleep-gated (MTNCL) gate: X = AB + AC + BC while SLEEP is low, X low while SLEEP is high
*
* MP5 parallels the pull-up network and holds ns at VDD in sleep. Its gate is X: X is low
* in sleep and whenever the set function is false, which is when the pull-up should conduct.
* The one exception is a wake in DATA: X is still low, so the device feeds xb through the
* header against the pull-down until X rises. The header sweep measured what it costs and
* buys (study "Static NCL against sleep-gated MTNCL on SG13G2", section "The header's keeper").
* A gate on SLEEP would short the pull-up network when awake, and a gate on xb would fight
* the pull-down whenever the set function is true.

.SUBCKT th23m_1 X A B C SLEEP VDD VSS
*.PININFO X:O A:I B:I C:I SLEEP:I VDD:B VSS:B
* hold-NULL (pull-up): (A'+B')(C' + A'B')
MP0 p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP1 p1 B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP2 ns C p1 VDD sg13_lv_pmos w=0.80u l=0.13u
MP3 p2 A p1 VDD sg13_lv_pmos w=0.80u l=0.13u
MP4 ns B p2 VDD sg13_lv_pmos w=0.80u l=0.13u
MP5 ns X VDD VDD sg13_lv_pmos w=0.40u l=0.13u
* sleep header, 0.50 um: the least energy-delay product of the header and output-stage sweep
* (study "Static NCL against sleep-gated MTNCL on SG13G2", section "Output-stage sweep").
* Narrower headers lift the wake glitch of a chain of these gates past 0.3 VDD.
MP6 xb SLEEP ns VDD sg13_lv_pmos w=0.50u l=0.13u
* go-to-DATA (pull-down): AB + C(A + B)
MN0 xb A n1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN2 xb C n2 VSS sg13_lv_nmos w=0.54u l=0.13u
MN3 n2 A VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN4 n2 B VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN5 xb SLEEP VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* output stage with its own header and sleep device
* The two series PMOS are 0.32 um so that X stays below 0.3 VDD when SLEEP falls with
* the set function false. The schematic probe of th23m_1 in the plan ("Threshold-gate study
* for SG13G2: architecture", section "Sleep-gated (MTNCL) topology") gave 0.58 to 0.80 VDD
* with 1.12 um, 0.22 to 0.37 VDD with 0.5 um and 0.11 to 0.20 VDD with 0.3 um, with 1 fF
* on X. 0.32 um is the narrowest PMOS whose diffusion takes a contact on the row grid.
* The bench wake_th23m_1 of signoff/central.toml holds the extracted cell below 0.3 VDD.
MP7 nv xb VDD VDD sg13_lv_pmos w=0.32u l=0.13u
MP8 X SLEEP nv VDD sg13_lv_pmos w=0.32u l=0.13u
MN6 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN7 X SLEEP VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
