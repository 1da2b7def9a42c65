* and2.spice           Two NMOS in series, then an inverter
.subckt and2 A B X VDD VSS
M0 n1 A VDD VDD sg13_lv_pmos w=1u l=0.13u
M1 n1 B VDD VDD sg13_lv_pmos w=1u l=0.13u
M2 n1 A mid VSS sg13_lv_nmos w=1u l=0.13u
M3 mid B VSS VSS sg13_lv_nmos w=1u l=0.13u
M4 X n1 VDD VDD sg13_lv_pmos w=1u l=0.13u
M5 X n1 VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends and2
