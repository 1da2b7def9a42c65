* HVINV_X1 with a device model that no kit holds
.subckt HVINV_X1 A Y VDD VSS
X0 Y A VSS VSS nokit_nmos w=1u l=0.45u
X1 Y A VDD VDD nokit_pmos w=2u l=0.4u
.ends HVINV_X1
