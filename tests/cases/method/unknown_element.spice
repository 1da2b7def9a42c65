* A diode element
.subckt FINGER G GI VDD VDDV VSS
X0 VDDV GI VDD VDD sg13_hv_pmos ad=0.6p pd=2.6u as=0.6p ps=2.6u w=2u l=0.4u
X1 G GI VSS rppd l=9.57u w=0.5u
D0 VDDV VDD dantenna l=0.78u w=0.78u
.ends FINGER
