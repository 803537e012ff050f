# Regulator with a small zero capacitor

# Start from the 10 mA design with CZ of 4 units
base ../ldo.tcl
choice cz_units 4
