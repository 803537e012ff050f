# Regulator with a narrow M7 and no minimum load

# Start from the 10 mA design with K of 10 and no minimum-load bleed
base ../ldo.tcl
choice k 10
choice minload_units 0
