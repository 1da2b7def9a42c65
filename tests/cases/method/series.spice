* Gate line of two rppd and a wire resistor in series
.subckt FINGER G GI VDD VDDV VSS
X0 VDDV GI VDD VDD sg13_hv_pmos ad=0.6p pd=2.6u as=0.6p ps=2.6u w=2u l=0.4u
X1 G MIDDLE VSS rppd l=4u w=0.5u
R0 MIDDLE LOWER 0.0005meg
X2 LOWER GI VSS rppd l=2u w=1u
X3 G STUB VSS rppd l=2u w=1u
Rfloat0 net_1 0 1e15
.ends FINGER
