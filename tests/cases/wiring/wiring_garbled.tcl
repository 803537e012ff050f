# Wiring estimate with one value that is no capacitance, hand-written

set outline {0.000 0.000 100.000 200.000}
set wiring(v1,x3) 6.9e-14
set wiring(n2,vg) some
