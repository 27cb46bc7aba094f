.subckt hvfill_1 VDD VSS
*.PININFO VDD:P VSS:G
.ends hvfill_1
