# Regulator with a K of 65

# Start from the 10 mA design with a large K, more bleed and a larger zero
# capacitor, which the search ranks under the phase margin with the wiring
base ../ldo.tcl
choice mp_fingers 240
choice m8_fingers 10
choice k 65
choice bleed2_units 4
choice bleed1_units 12
choice pair_units 14
choice tail_units 10
choice minload_units 6
choice divider_scale 4
choice cz_units 8
