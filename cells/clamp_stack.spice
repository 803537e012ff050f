* clamp_stack: the clamp's pull-down, two long nMOS in series

.subckt clamp_stack D G S B
XM1 D G MID B sg13_lv_nmos w=0.15u l=10u ng=1
XM2 MID G S B sg13_lv_nmos w=0.15u l=10u ng=1
.ends
