* HVHDR_X8.cdl  written by vorsa cell HVHDR_X8
.SUBCKT HVHDR_X8 G GI VDD VDDV VSS
*.PININFO G:I GI:O VDD:B VDDV:B VSS:B
MP1 VDDV GI VDD VDD sg13_hv_pmos W=32u L=0.4u ng=16 m=1
XR1 G GI VSS rppd w=0.5u l=9.57u m=1
.ENDS
