* garbled extraction, hand-written
.subckt ldo_core VDD VSS VREF IBIAS VOUT FB EAIN
R1 VDD VDD__a 1.5
R2 VDD__a VDD__b one
.ends ldo_core
