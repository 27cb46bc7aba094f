.subckt fold A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XN2 Y A VSS VSS sg13_hv_nmos w=1.003u l=0.45u
.ends
