* Drain perimeter 10 nm shorter than its gate edge
.subckt FINGER G GI VDD VDDV VSS
X0 VDD GI VDDV VDD sg13_hv_pmos ad=0.6p pd=2.6u as=0.5p ps=1.99u w=2u l=0.4u pre_layout=0
X1 G GI VSS rppd l=9.57u w=0.5u
.ends FINGER
