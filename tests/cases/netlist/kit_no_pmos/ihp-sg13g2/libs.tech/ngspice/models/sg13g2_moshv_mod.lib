* stand-in model file without sg13_hv_pmos
.subckt sg13_hv_nmos d g s b
+ w=0.35u l=0.45u ng=1 m=1
.ends
.subckt sg13_hv_pmos_x d g s b
.ends
