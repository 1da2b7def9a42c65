* ----------------------------------------------------------------------
* cells.sp              Subcircuit headers for the port reader
* ----------------------------------------------------------------------
.subckt HVINV_X10 A Y VDD VSS
.ends

.subckt HVINV_X1 A Y VDD VSS
.ends

.subckt HVNAND2_X1 A B
+ Y VDD
+ VSS
.ends

.subckt HVBUF_X1 A Y VDD VSS w=1u l=0.45u
.ends

.SUBCKT HVLOAD_X1 A B params: r=1k
r1 A B {r}
.ends
