* No diffusion on VDDV
.subckt FINGER G GI VDD VDDV VSS
X0 VDD GI VX VDD sg13_hv_pmos ad=0.6p pd=2.6u as=0.6p ps=2.6u w=2u l=0.4u
X1 G GI VSS rppd l=9.57u w=0.5u
C0 VDDV VSS 1f
.ends FINGER
