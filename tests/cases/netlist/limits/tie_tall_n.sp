.subckt tie_tall_n VDD VSS
*.PININFO VDD:P VSS:G
XR1 VDD well ntap1 w=0.3u l=2.765u
XR2 VSS sub! ptap1 w=0.3u l=1u
.ends
