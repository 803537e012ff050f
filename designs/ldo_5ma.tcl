# Regulator for a 5 mA load

# Start from the 10 mA design, with less load and less quiescent current
base ldo.tcl
target iload_max 5e-3 A
target iq_max 40e-6 A
