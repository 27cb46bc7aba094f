.subckt ptap_on_vdd VDD VSS
*.PININFO VDD:P VSS:G
XR2 VDD sub! ptap1 w=0.3u l=1u
.ends
