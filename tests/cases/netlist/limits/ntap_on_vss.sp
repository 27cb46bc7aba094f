.subckt ntap_on_vss VDD VSS
*.PININFO VDD:P VSS:G
XR1 VSS well ntap1 w=0.3u l=1u
.ends
