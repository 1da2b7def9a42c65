* Drain perimeter equal to its gate edge, so it has no STI edge
.subckt FINGER G GI VDD VDDV VSS
X0 VDDV GI VDD VDD sg13_hv_pmos ad=0.5p pd=2u as=0.6p ps=2.6u w=2u l=0.4u pre_layout=0
X1 G GI VSS rppd l=9.57u w=0.5u
.ends FINGER
