.subckt bad A Y VDD VSS
X Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
