.subckt no_vdd A Y VCC VSS
*.PININFO A:I Y:O VCC:B VSS:G
XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XM2 Y A VCC VCC sg13_hv_pmos w=2u l=0.4u
.ends
