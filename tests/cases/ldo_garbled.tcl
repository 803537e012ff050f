# Garbled design

target vdd 1.2 V
choice k {20
