* Test case of tests/test_wells.py: PMOS bodies on VDD and VDDR
.subckt WELLS VDD VDDR VSS
X0 a g VDD VDD sg13_hv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u
+ w=1u l=0.4u
X1 b g VDDR VDDR sg13_hv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=0.4u
X2 a g VSS VSS sg13_hv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.45u
Cw0 a VSS 1e-16
.ends
