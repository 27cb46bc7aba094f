.subckt tie_under_area VDD VSS
*.PININFO VDD:P VSS:G
XR1 VDD well ntap1 w=0.3u l=0.41u
XR2 VSS sub! ptap1 w=0.3u l=0.405u
.ends
