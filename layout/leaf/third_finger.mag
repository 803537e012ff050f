magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -883 1102 1217 1139
rect -982 1000 1251 1102
rect -1000 -973 1251 1000
rect -1000 -991 1217 -973
rect -1000 -1000 1000 -991
<< nmos >>
rect 117 27 217 102
<< ndiff >>
rect 83 95 117 102
rect 83 34 90 95
rect 106 34 117 95
rect 83 27 117 34
rect 217 95 251 102
rect 217 34 228 95
rect 244 34 251 95
rect 217 27 251 34
<< ndiffc >>
rect 90 34 106 95
rect 228 34 244 95
<< psubdiff >>
rect 18 95 48 102
rect 18 34 25 95
rect 41 34 48 95
rect 18 27 48 34
<< psubdiffcont >>
rect 25 34 41 95
<< poly >>
rect 117 132 217 139
rect 117 116 162 132
rect 178 116 217 132
rect 117 102 217 116
rect 117 9 217 27
<< polycont >>
rect 162 116 178 132
<< metal1 >>
rect 150 132 190 139
rect 150 116 162 132
rect 178 116 190 132
rect 18 95 70 102
rect 18 34 25 95
rect 41 34 70 95
rect 18 27 70 34
rect 90 95 130 102
rect 150 99 190 116
rect 106 34 130 95
rect 90 27 130 34
rect 210 95 250 102
rect 210 34 228 95
rect 244 34 250 95
rect 210 27 250 34
<< labels >>
rlabel metal1 210 27 250 102 0 D
port 1 nsew
rlabel metal1 150 99 190 139 0 G
port 2 nsew
rlabel metal1 90 27 130 102 0 S
port 3 nsew
rlabel metal1 30 27 70 102 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 280 148
string generated_by layout/leaf/draw_third_finger.tcl
<< end >>
