* nor3.spice           Three PMOS in series over three NMOS in parallel
.subckt nor3 Y A B C VDD VSS
X0 net1 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 net2 B net1 VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Y A net2 VDD sg13_lv_pmos
+ w=1.12u l=0.13u
X3 Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X4 VSS B Y VSS sg13_lv_nmos w=0.74u l=0.13u
X5 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends nor3
