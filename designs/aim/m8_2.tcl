# Regulator with an M8 of two fingers

# Start from the 10 mA design with N = 120 and a larger pair, which the
# search ranks under the rejection at 2 MHz
base ../ldo.tcl
choice mp_fingers 240
choice m8_fingers 2
choice k 55
choice bleed2_units 4
choice bleed1_units 16
choice pair_units 24
choice tail_units 14
choice minload_units 2
choice divider_scale 3
choice cz_units 2
