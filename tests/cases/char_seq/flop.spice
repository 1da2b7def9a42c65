* sg13g2_dfrbpq_1 reduced to two devices, enough for its nets to be read
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
X0 VSS RESET_B net10 VSS sg13_lv_nmos w=0.42u l=0.13u
X1 net10 CLK Q VDD sg13_lv_pmos w=0.42u l=0.13u
.ends
