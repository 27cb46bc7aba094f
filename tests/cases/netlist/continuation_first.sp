+ w=1u
.subckt cont A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM2 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends
