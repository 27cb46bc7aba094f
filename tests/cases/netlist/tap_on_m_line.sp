.subckt bad VDD VSS
*.PININFO VDD:P VSS:G
M1 VDD well ntap1 w=1u l=1u
.ends
