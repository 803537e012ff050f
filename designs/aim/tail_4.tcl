# Regulator with a tail of four units

# Start from the 10 mA design with a small tail and a large pair, which the
# search ranks under the rejection near 1 MHz
base ../ldo.tcl
choice mp_fingers 240
choice m8_fingers 10
choice k 40
choice bleed2_units 4
choice bleed1_units 8
choice pair_units 30
choice tail_units 4
choice minload_units 2
choice divider_scale 3
choice cz_units 2
