.subckt grid A Y VDD VSS
XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.452u
.ends
