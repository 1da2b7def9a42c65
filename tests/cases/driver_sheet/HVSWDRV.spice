* HVSWDRV with a capacitance that is no number
.subckt HVSWDRV EN FB G ACK VDD VSS
X0 G EN VSS VSS sg13_hv_nmos ad=0.6p pd=3.2u as=0.6p ps=3.2u w=4u l=0.45u
C0 G VSS 1.5.2f
.ends HVSWDRV
