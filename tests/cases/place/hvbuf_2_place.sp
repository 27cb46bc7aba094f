* a two-stage buffer whose second stage folds into two fingers in each strip
.subckt hvbuf_2_place A X VDD VSS
*.PININFO A:I X:O VDD:P VSS:G
XM1 AN A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM2 AN A VDD VDD sg13_hv_pmos w=1u l=0.4u
XM3 X AN VSS VSS sg13_hv_nmos w=2.4u l=0.45u
XM4 X AN VDD VDD sg13_hv_pmos w=5u l=0.4u
.ends hvbuf_2_place
