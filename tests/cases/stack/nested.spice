* nested.spice         An instance of another subcircuit
.subckt half A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends half
.subckt nested A Y VDD VSS
X0 A Y VDD VSS half
.ends nested
