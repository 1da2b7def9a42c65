* three_nets.spice     A MOS device with no bulk
.subckt three_nets A Y VDD VSS
X0 Y A VSS sg13_hv_nmos w=1u l=0.45u
.ends three_nets
