.subckt tie_tallest VDD VSS
*.PININFO VDD:P VSS:G
XR1 VDD well ntap1 w=0.3u l=2.76u
XR2 VSS sub! ptap1 w=0.3u l=1.5u
.ends
