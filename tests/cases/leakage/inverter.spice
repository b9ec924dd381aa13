* lone inverter, sized like the output stage of th22_1
.subckt inv_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends inv_1
