.subckt bad A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nfet w=1u l=0.45u
.ends
