.subckt tgate A G GN Y VDD VSS
*.PININFO A:I G:I GN:I Y:O VDD:P VSS:G
XM1 Y G A VSS sg13_hv_nmos w=1u l=0.45u
XM2 Y GN A VDD sg13_hv_pmos w=2u l=0.4u
.ends
