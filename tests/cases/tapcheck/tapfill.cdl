.SUBCKT tapfill VDD VSS
*.PININFO VDD:P VSS:G
Rrail_ntap VDD well ntap1 w=0.3u l=1.44u
Rrail_ptap VSS sub! ptap1 w=0.3u l=1.44u
.ENDS
