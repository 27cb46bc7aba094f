* an inverter of 92 fingers with its own ties, wider than twice the reach that LU.a allows
.subckt hvwideinv A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
XM1 Y A VSS VSS sg13_hv_nmos w=92u l=0.45u ng=92 m=1
XM2 Y A VDD VDD sg13_hv_pmos w=184u l=0.4u ng=92 m=1
XR1 VDD well ntap1 w=0.3u l=1u
XR2 VSS sub! ptap1 w=0.3u l=1u
.ends hvwideinv
