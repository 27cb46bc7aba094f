* an inverter folded into enough fingers to pass the tapless width
.subckt hvwide A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nmos w=70.08u l=0.45u ng=1 m=1
XM2 Y A VDD VDD sg13_hv_pmos w=124.95u l=0.4u ng=1 m=1
.ends hvwide
