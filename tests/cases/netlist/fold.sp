.subckt fold A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XN1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XN2 Y A VSS VSS sg13_hv_nmos w=1.05u l=0.45u
XN3 Y A VSS VSS sg13_hv_nmos w=1.01u l=0.45u
XN4 Y A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2
XN5 Y A VSS VSS sg13_hv_nmos w=2.01u l=0.45u ng=2 m=2
XN6 Y A VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XP1 Y A VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XR1 VDD well ntap1 w=5u l=5u
.ends
