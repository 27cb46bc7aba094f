.subckt fold_4u_ng5 A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=5
XM2 Y A VDD VDD sg13_hv_pmos w=8u l=0.4u ng=5
.ends
