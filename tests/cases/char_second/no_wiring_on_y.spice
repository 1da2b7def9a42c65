* HVINV_X1 whose extracted capacitors all miss Y
.subckt HVINV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X1 Y A VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
Cw0 A VDD 1.8391e-16
Cw1 A VSS 3.1654e-16
Cw3 VDD VSS 1.7483e-16
.ends HVINV_X1
