* pieces of v1 and x3 with capacitors on their pieces, hand-written
.subckt ldo_core VDD VSS VREF IBIAS VOUT FB EAIN
R1 v1 v1__a 1.0
R2 x3 x3__b 2.0
C1 v1__a x3__b 2e-15
C2 v1 x3 3e-15
C3 v1__a VSS 1e-15
C4 v1 v1__a 5e-15
X1 v1__a x3__b VDD VDD sg13_lv_pmos w=2u l=2u
.ends ldo_core
