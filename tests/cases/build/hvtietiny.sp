* a tap whose ties are smaller than Act.d allows
.subckt hvtietiny VDD VSS
*.PININFO VDD:P VSS:G
XR1 VDD well ntap1 w=0.3u l=0.3u
XR2 VSS sub! ptap1 w=0.3u l=0.3u
.ends hvtietiny
