.subckt hvfill_1 VDD VSS
.ends hvfill_1
