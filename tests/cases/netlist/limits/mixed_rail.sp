.subckt mixed_rail A Y Vdd vsS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A vsS vsS sg13_hv_nmos w=1u l=0.45u
XM2 Y A Vdd Vdd sg13_hv_pmos w=2u l=0.4u
.ends
