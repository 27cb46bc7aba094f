.subckt fold_odd A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nmos w=1.285u l=0.45u
XM2 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends
