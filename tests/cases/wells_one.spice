* Test case of tests/test_wells.py: PMOS bodies on VDD alone
.subckt WELLS VDD VSS
X0 a g VDD VDD sg13_hv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=0.4u
X1 b g VDD VDD sg13_hv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=0.4u
X2 a g VSS VSS sg13_hv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.45u
.ends
