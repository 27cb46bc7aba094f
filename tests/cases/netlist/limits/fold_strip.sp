.subckt fold_strip A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nmos w=1.28u l=0.45u
XM2 Y A VDD VDD sg13_hv_pmos w=2.54u l=0.4u
XM3 Y A VSS VSS sg13_hv_nmos w=1.29u l=0.45u
XM4 Y A VDD VDD sg13_hv_pmos w=2.55u l=0.4u
.ends
