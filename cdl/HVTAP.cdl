* HVTAP.cdl  written by vorsa cell HVTAP
.SUBCKT HVTAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
