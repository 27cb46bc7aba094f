.SUBCKT small A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
MM1 Y A mid sub! sg13_hv_nmos m=1 w=1.2u l=0.45u ng=1
MM2 mid B VSS sub! sg13_hv_nmos m=2 w=1.2u l=0.45u ng=2
MM3 Y A VDD well sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MMP4 Y B VDD well sg13_hv_pmos m=1 w=12.345u l=1.01u ng=3
RR1 VDD well ntap1 w=1u l=0.78u
RR2 VSS sub! ptap1 w=0.3u l=0.5u
Rrail_ntap VDD well ntap1 w=0.3u l=3.36u
Rrail_ptap VSS sub! ptap1 w=0.3u l=3.36u
.ENDS
