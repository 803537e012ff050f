# Regulator with M8 of eight fingers

# Start from the 10 mA design with M8 of 8 fingers, so a lower mirror ratio
base ../ldo.tcl
choice m8_fingers 8
