* an inverter with its own ntap and ptap, too narrow to split
.subckt hvinvtie_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XR1 VDD well ntap1 w=0.3u l=1u
XR2 VSS sub! ptap1 w=0.3u l=1u
.ends hvinvtie_1
