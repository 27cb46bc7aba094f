.subckt clash A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A well VSS sg13_hv_nmos w=1u l=0.45u
.ends clash
