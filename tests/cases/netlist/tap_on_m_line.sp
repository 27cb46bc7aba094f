.subckt bad VDD VSS
M1 VDD well ntap1 w=1u l=1u
.ends
