* Test case of tests/test_wells.py: cut off before .ends
.subckt WELLS VDD VDDR VSS
X0 a g VDD VDD sg13_hv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=0.4u
X1 b g VDDR VDDR sg13_hv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=0.4u
