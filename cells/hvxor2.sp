.subckt hvxor2 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:P VSS:G
XM1 AN A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM2 AN A VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XM3 BN B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM4 BN B VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XM5 X A n1 VSS sg13_hv_nmos w=1u l=0.45u
XM6 n1 B VSS VSS sg13_hv_nmos w=1u l=0.45u
XM7 X AN n2 VSS sg13_hv_nmos w=1u l=0.45u
XM8 n2 BN VSS VSS sg13_hv_nmos w=1u l=0.45u
XM9 X A p1 VDD sg13_hv_pmos w=2u l=0.4u
XM10 p1 BN VDD VDD sg13_hv_pmos w=2u l=0.4u
XM11 X AN p2 VDD sg13_hv_pmos w=2u l=0.4u
XM12 p2 B VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends hvxor2
