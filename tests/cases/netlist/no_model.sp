.subckt bad A Y VDD VSS
XM1 w=1u l=0.45u
.ends
