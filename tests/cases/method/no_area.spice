* Drain of X0 without its area
.subckt FINGER G GI VDD VDDV VSS
X0 VDDV GI VDD VDD sg13_hv_pmos pd=2.6u as=0.6p ps=2.6u w=2u l=0.4u
X1 G GI VSS rppd l=9.57u w=0.5u
.ends FINGER
