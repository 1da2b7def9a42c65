* HVINV_X1.cdl  written by vorsa cell HVINV_X1
.SUBCKT HVINV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MP1 Y A VDD VDD sg13_hv_pmos W=2u L=0.4u ng=1 m=1
.ENDS
