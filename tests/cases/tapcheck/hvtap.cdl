.SUBCKT hvtap VDD VSS
R0 VDD well ntap1 A=0.192p P=1.88u
R1 VSS sub! ptap1 A=0.192p P=1.88u
.ENDS hvtap
