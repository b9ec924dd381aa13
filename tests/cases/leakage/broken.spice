* lone inverter whose NMOS drain area is no number
.subckt inv_1 X A VDD VSS
X0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=zz
X1 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends inv_1
