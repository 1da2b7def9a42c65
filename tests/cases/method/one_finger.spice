* One HVHDR_X8 finger draining onto VDDV with its s side
.subckt FINGER G GI VDD VDDV VSS
X0 VDD GI VDDV VDD sg13_hv_pmos ad=0.6p pd=2.6u as=0.6p ps=2.6u w=2u l=0.4u pre_layout=0
X1 G GI VSS rppd l=9.57u w=0.5u
.ends FINGER
