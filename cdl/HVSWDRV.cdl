* HVSWDRV.cdl  written by vorsa cell HVSWDRV
.SUBCKT HVSWDRV EN FB G ACK VDD VSS
*.PININFO EN:I FB:I G:O ACK:O VDD:B VSS:B
MN1 G EN VSS VSS sg13_hv_nmos W=4u L=0.45u ng=4 m=1
MP1 G EN VDD VDD sg13_hv_pmos W=8u L=0.4u ng=4 m=1
MN2 FBB FB VSS VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MP2 FBB FB VDD VDD sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MN3 SLOW FBB VSS VSS sg13_hv_nmos W=0.5u L=2u ng=1 m=1
MP3 SLOW FBB VDD VDD sg13_hv_pmos W=1u L=2u ng=1 m=1
MN4 ACK SLOW VSS VSS sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MP4 ACK SLOW VDD VDD sg13_hv_pmos W=2u L=0.4u ng=1 m=1
.ENDS
