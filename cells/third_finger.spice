* third_finger: one finger of M6 and M7 in the third stage

.subckt third_finger D G S B
XM1 D G S B sg13_lv_nmos w=0.75u l=1u ng=1
.ends
