* one transmission gate between A and Y
.subckt tgate A G GN Y VDD VSS
*.PININFO A:B G:I GN:I Y:B VDD:P VSS:G
XM1 A G Y VSS sg13_hv_nmos w=1u l=0.45u
XM2 A GN Y VDD sg13_hv_pmos w=2u l=0.4u
.ends tgate
