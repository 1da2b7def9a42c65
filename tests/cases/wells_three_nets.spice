* Test case of tests/test_wells.py: a PMOS without its bulk net
.subckt WELLS VDD VDDR VSS
X0 a g VDD sg13_hv_pmos w=1u l=0.4u
X1 b g VDDR VDDR sg13_hv_pmos w=1u l=0.4u
.ends
