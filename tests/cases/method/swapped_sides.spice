* Shared drain with d and s swapped between the two fingers, pd over w
.subckt FINGER G GI VDD VDDV VSS
X0 VDDV GI VDD VDD sg13_hv_pmos ad=0.25p pd=2.5u as=0.5p ps=2.9u
+ w=2u l=0.4u pre_layout=0
X1 VDD GI VDDV VDD sg13_hv_pmos ad=0.7p pd=3.3u as=0.35p ps=1.3u w=1u l=0.4u pre_layout=0
X2 G GI VSS rppd l=9.57u w=0.5u
C0 VDDV VSS 1f
C1 G VDDV 2.5e-15
C2 VDD VSS 4f
C3 VDDV VDDV 8f
.ends FINGER
