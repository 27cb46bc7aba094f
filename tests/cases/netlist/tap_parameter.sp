.subckt bad VDD VSS
*.PININFO VDD:P VSS:G
XR1 VDD well ntap1 w=1u l=1u ng=2
.ends
