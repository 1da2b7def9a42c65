* Gate resistor without its length
.subckt FINGER G GI VDD VDDV VSS
X0 VDDV GI VDD VDD sg13_hv_pmos ad=0.6p pd=2.6u as=0.6p ps=2.6u w=2u l=0.4u
X1 G GI VSS rppd w=0.5u
.ends FINGER
