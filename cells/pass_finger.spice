* pass_finger: one finger of the pass device MP, also used for M8
.subckt pass_finger D G S
XM1 D G S S sg13_lv_pmos w=10u l=0.2u ng=1
.ends
