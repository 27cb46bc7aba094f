* a latch of a transmission gate and two inverters, the second closing the loop through a
* transmission gate clocked the other way
.subckt latch D CK CKN Q VDD VSS
*.PININFO D:I CK:I CKN:I Q:O VDD:P VSS:G
XM1 X CK D VSS sg13_hv_nmos w=1u l=0.45u
XM2 X CKN D VDD sg13_hv_pmos w=2u l=0.4u
XM3 Q X VSS VSS sg13_hv_nmos w=1u l=0.45u
XM4 Q X VDD VDD sg13_hv_pmos w=2u l=0.4u
XM5 QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u
XM6 QB Q VDD VDD sg13_hv_pmos w=2u l=0.4u
XM7 X CKN QB VSS sg13_hv_nmos w=1u l=0.45u
XM8 X CK QB VDD sg13_hv_pmos w=2u l=0.4u
.ends
