* short_pmos: one pMOS switch, used for M5 and the clamp's pMOS switches

.subckt short_pmos D G S B
XM1 D G S B sg13_lv_pmos w=2u l=0.5u ng=1
.ends
