* NMOS and PMOS both draining onto G, the NMOS pd under its w
.subckt DRIVER EN G VDD VSS
X0 G EN VSS VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=4u l=0.45u
X1 VDD EN G VDD sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=8u l=0.4u
C0 G VSS 0.75f
.ends DRIVER
