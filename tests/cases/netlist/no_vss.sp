.subckt novss A Y VDD GND
*.PININFO A:I Y:O VDD:P GND:B
XM1 Y A GND GND sg13_hv_nmos w=1u l=0.45u
XM2 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends
