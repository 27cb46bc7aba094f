.subckt bad VDD VSS
*.PININFO VDD:P VSS:G
XR1 VDD VSS well ntap1 w=1u l=1u
.ends
