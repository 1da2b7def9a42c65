* buffer.spice         Two inverters, no device in series
.subckt buffer A X VDD VSS
M0 n1 A VDD VDD sg13_hv_pmos w=1u l=0.4u
M1 n1 A VSS VSS sg13_hv_nmos w=1u l=0.45u
M2 X n1 VDD VDD sg13_hv_pmos w=2u l=0.4u
M3 X n1 VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends buffer
