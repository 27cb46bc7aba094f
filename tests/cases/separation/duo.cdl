.SUBCKT duo VDD VSS
*.PININFO VDD:P VSS:G
MN1 A G1 VSS sub! sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MN2 B G2 VSS sub! sg13_hv_nmos m=1 w=0.6u l=0.45u ng=1
MP1 C G3 VDD well sg13_hv_pmos m=1 w=1.2u l=0.4u ng=1
Rrail_ntap VDD well ntap1 w=0.3u l=4.8u
Rrail_ptap VSS sub! ptap1 w=0.3u l=4.8u
.ENDS
