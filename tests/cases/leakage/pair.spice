* two devices as Magic writes them, one line continued
.subckt pair_1 X A VDD VSS
X0 X A VSS VSS sg13_lv_nmos ad=0.2553p pd=2.17u as=0.1443p ps=1.13u w=0.74u l=0.13u pre_layout=0
X1 X A VDD VDD sg13_lv_pmos ad=0.3864p pd=2.93u
+ as=0.2072p ps=1.51u w=1.12u l=0.13u pre_layout=0
Cw0 A X 1.2e-16
.ends pair_1
