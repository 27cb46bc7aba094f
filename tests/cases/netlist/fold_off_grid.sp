.subckt fold A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XN1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XN2 Y A VSS VSS sg13_hv_nmos w=1.003u l=0.45u
.ends
