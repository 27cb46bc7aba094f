* stand-in model file with a three-terminal sg13_hv_nmos
.subckt sg13_hv_nmos d g s
.ends
.subckt sg13_hv_pmos d g s b
.ends
