.subckt clash A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
Xrail_ntap VDD well ntap1 w=0.3u l=1u
.ends clash
