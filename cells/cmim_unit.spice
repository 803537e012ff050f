* cmim_unit: one MIM plate of the zero capacitor

.subckt cmim_unit PLUS MINUS
XC1 PLUS MINUS cap_cmim w=20u l=20u
.ends cmim_unit
