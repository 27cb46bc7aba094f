.subckt bad A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XM2 Y A VDD VDD SG13_LV_PMOS w=2u l=0.45u
.ends
