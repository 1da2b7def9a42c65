* inverter.spice       One device each way, with a gate resistor
.subckt inverter A Y VDD VSS
X0 Y gi VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Y gi VDD VDD sg13_hv_pmos w=2u l=0.4u
X2 A gi VSS rppd w=0.5u l=2u
.ends inverter
