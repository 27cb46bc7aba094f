* two nMOS pull-downs that share X, with their own ties, split at X
.subckt hvpulldown_tie A B X VDD VSS
*.PININFO A:I B:I X:O VDD:P VSS:G
XM1 X A VSS VSS sg13_hv_nmos w=1u l=0.45u
XM2 X B VSS VSS sg13_hv_nmos w=1u l=0.45u
XR1 VDD well ntap1 w=0.3u l=1u
XR2 VSS sub! ptap1 w=0.3u l=1u
.ends hvpulldown_tie
