* a device whose parameters lose their equals sign
.subckt pair_1 X A VDD VSS
X0 X A VSS VSS sg13_lv_nmos ad=0.2553p pd 2.17u as=0.1443p ps=1.13u w=0.74u l=0.13u
X1 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends pair_1
