* pieces of VDD and vg, hand-written
.subckt ldo_core VDD VSS VREF IBIAS VOUT FB EAIN
R1 VDD VDD__a 1.5
R2 VDD__a VDD__b 2.5
R3 vg__a vg__b 4.0
R4 VOUT VOUT__a 0.5
C1 VDD__a VDD__b 2e-15
C2 VDD__a VOUT 3e-15
X1 VOUT__a vg__a VDD__b VDD__b sg13_lv_pmos w=10u l=0.2u
.ends ldo_core
