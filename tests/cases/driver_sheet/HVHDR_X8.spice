* HVHDR_X8 with an element of no kind vorsa reads
.subckt HVHDR_X8 G GI VDD VDDV VSS
D0 VSS VDD diode
.ends HVHDR_X8
