* Drain and gate line in pieces, as signoff writes them with wire resistance
.subckt FINGER G GI VDD VDDV VSS
X0 VDDV__t1 GI__t1 VDD__t1 VDD__t0 sg13_hv_pmos ad=0.6p pd=2.6u as=0.6p ps=2.6u w=2u l=0.4u pre_layout=0
X1 VDD__t2 GI__t2 VDDV__t2 VDD__t0 sg13_hv_pmos ad=0.6p pd=2.6u as=0.4p ps=2.4u w=2u l=0.4u pre_layout=0
X2 G__t0 GI__t0 VSS rppd l=4u w=0.5u postsim=1
Rw0 G G__t0 10
Rw1 GI GI__t0 20
Rw2 GI GI__t1 5
Rw3 GI GI__t2 5
Rw4 VDDV VDDV__t1 3
Rw5 VDDV VDDV__t2 3
Rw6 VDD VDD__t1 2
Rw7 VDD VDD__t2 2
Cw0 VDDV__t1 VSS 1f
Cw1 VDDV__t2 GI__t1 2f
Cw2 VDDV VDD__t1 0.5f
Cw3 VDDV__t1 VDDV__t2 4f
Cw4 VDDVX VSS 8f
Cw5 GI__t0 VSS 16f
Rfloat0 VDDVX 0 1e15
.ends FINGER
