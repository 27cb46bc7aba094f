.subckt narrowest_fingers A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=2
XM2 Y A VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=2
.ends
