* inverter with the forms the reader accepts

.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nmos W=1u L=0.45u
M2 Y A VDD VDD SG13_HV_PMOS w = 1e-6 l= 450n
+ ng=2 m=1
.ENDS
