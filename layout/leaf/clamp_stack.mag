magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -880 1114 2120 1119
rect -910 1109 2120 1114
rect -982 1101 2120 1109
rect -982 1000 2143 1101
rect -1000 -973 2143 1000
rect -1000 -991 2120 -973
rect -1000 -1000 1000 -991
<< nmos >>
rect 120 86 1120 101
rect 120 27 1120 42
<< ndiff >>
rect 83 102 113 109
rect 83 86 90 102
rect 106 101 113 102
rect 106 86 120 101
rect 1120 86 1143 101
rect 83 79 113 86
rect 83 42 113 49
rect 1127 42 1143 86
rect 83 26 90 42
rect 106 27 120 42
rect 1120 27 1143 42
rect 106 26 113 27
rect 83 19 113 26
<< ndiffc >>
rect 90 86 106 102
rect 90 26 106 42
<< psubdiff >>
rect 18 102 48 109
rect 18 26 25 102
rect 41 26 48 102
rect 18 19 48 26
<< psubdiffcont >>
rect 25 26 41 102
<< poly >>
rect 120 101 1120 119
rect 120 72 1120 86
rect 120 56 222 72
rect 238 56 1120 72
rect 120 42 1120 56
rect 120 9 1120 27
<< polycont >>
rect 222 56 238 72
<< metal1 >>
rect 18 102 70 109
rect 18 26 25 102
rect 41 26 70 102
rect 90 102 190 114
rect 106 86 190 102
rect 90 74 190 86
rect 210 72 250 84
rect 210 56 222 72
rect 238 56 250 72
rect 18 19 70 26
rect 90 42 130 54
rect 210 44 250 56
rect 106 26 130 42
rect 90 14 130 26
<< labels >>
rlabel metal1 150 74 190 114 0 D
port 1 nsew
rlabel metal1 210 44 250 84 0 G
port 2 nsew
rlabel metal1 90 14 130 54 0 S
port 3 nsew
rlabel metal1 30 19 70 109 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 1161 128
string generated_by layout/leaf/draw_clamp_stack.tcl
<< end >>
