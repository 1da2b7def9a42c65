* Gate line of two rppd in parallel, one of them doubled by m
.subckt FINGER G GI VDD VDDV VSS
X0 VDDV GI VDD VDD sg13_hv_pmos ad=0.6p pd=2.6u as=0.6p ps=2.6u w=2u l=0.4u
X1 G GI VSS rppd l=4u w=0.5u
X2 GI G VSS rppd l=2u w=1u m=2
.ends FINGER
