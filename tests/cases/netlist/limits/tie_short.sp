.subckt tie_short VDD VSS
*.PININFO VDD:P VSS:G
XR1 VDD well ntap1 w=0.3u l=0.2u
.ends
