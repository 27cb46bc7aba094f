.subckt wide_nmos A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
XM2 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends wide_nmos
