.subckt lowrail A Y vdd vss
*.PININFO A:I Y:O vdd:P vss:G
XM1 Y A vss vss sg13_hv_nmos w=1u l=0.45u
XM2 Y A vdd vdd sg13_hv_pmos w=2u l=0.4u
.ends
