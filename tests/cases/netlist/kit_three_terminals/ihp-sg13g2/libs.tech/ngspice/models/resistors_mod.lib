* stand-in model file
.subckt ptap1 1 2
.ends ptap1
.subckt ntap1 1 2
.ends ntap1
