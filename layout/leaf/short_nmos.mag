magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -850 1136 1190 1145
rect -982 1102 1281 1136
rect -982 1097 1327 1102
rect -982 1000 1332 1097
rect -1000 -943 1332 1000
rect -1000 -948 1327 -943
rect -1000 -982 1281 -948
rect -1000 -991 1130 -982
rect -1000 -1000 1000 -991
<< nmos >>
rect 81 52 281 102
<< ndiff >>
rect 81 129 281 136
rect 81 113 88 129
rect 274 113 281 129
rect 81 102 281 113
rect 81 41 281 52
rect 81 25 88 41
rect 274 25 281 41
rect 81 18 281 25
<< ndiffc >>
rect 88 113 274 129
rect 88 25 274 41
<< psubdiff >>
rect 18 129 48 136
rect 18 25 25 129
rect 41 25 48 129
rect 18 18 48 25
<< psubdiffcont >>
rect 25 25 41 129
<< poly >>
rect 63 52 81 102
rect 281 85 327 102
rect 281 69 304 85
rect 320 69 327 85
rect 281 52 327 69
<< polycont >>
rect 304 69 320 85
<< metal1 >>
rect 18 129 70 136
rect 150 134 190 145
rect 18 25 25 129
rect 41 25 70 129
rect 88 129 274 134
rect 88 108 274 113
rect 150 105 190 108
rect 292 85 332 97
rect 292 69 304 85
rect 320 69 332 85
rect 292 57 332 69
rect 90 46 130 49
rect 18 18 70 25
rect 88 41 274 46
rect 88 20 274 25
rect 90 9 130 20
<< labels >>
rlabel metal1 150 105 190 145 0 D
port 1 nsew
rlabel metal1 292 57 332 97 0 G
port 2 nsew
rlabel metal1 90 9 130 49 0 S
port 3 nsew
rlabel metal1 30 18 70 136 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 362 154
string generated_by layout/leaf/draw_short_nmos.tcl
<< end >>
