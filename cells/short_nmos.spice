* short_nmos: one nMOS switch of the clamp

.subckt short_nmos D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.5u ng=1
.ends
