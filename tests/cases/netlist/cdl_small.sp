.subckt small A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
XM1 Y A mid VSS sg13_hv_nmos w=1.2u l=0.45u
XM2 mid B VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=2 m=2
M3 Y A VDD VDD sg13_hv_pmos w=1u l=0.4u
XMP4 Y B VDD VDD sg13_hv_pmos w=12.345u l=1.01u ng=3
XR1 VDD well ntap1 w=1u l=0.78u
XR2 VSS sub! ptap1 w=0.3u l=0.5u
.ends small
