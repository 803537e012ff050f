magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -969 1318 1214
rect -1000 -991 1130 -969
rect -1000 -1000 1000 -991
<< nwell >>
rect 0 31 318 214
<< pmos >>
rect 87 99 287 149
<< pdiff >>
rect 87 176 287 183
rect 87 160 94 176
rect 280 160 287 176
rect 87 149 287 160
rect 87 88 287 99
rect 87 72 94 88
rect 280 72 287 88
rect 87 65 287 72
<< pdiffc >>
rect 94 160 280 176
rect 94 72 280 88
<< nsubdiff >>
rect 24 183 54 190
rect 24 62 31 183
rect 47 62 54 183
rect 24 55 54 62
<< nsubdiffcont >>
rect 31 62 47 183
<< poly >>
rect 67 99 87 149
rect 287 99 305 149
rect 67 44 80 99
rect 67 37 125 44
rect 67 21 102 37
rect 118 21 125 37
rect 67 14 125 21
<< polycont >>
rect 102 21 118 37
<< metal1 >>
rect 24 183 70 190
rect 24 62 31 183
rect 47 62 70 183
rect 88 176 287 188
rect 88 160 94 176
rect 280 160 287 176
rect 88 148 287 160
rect 150 93 190 107
rect 88 88 287 93
rect 88 72 94 88
rect 280 72 287 88
rect 88 67 287 72
rect 24 55 70 62
rect 90 37 130 49
rect 90 21 102 37
rect 118 21 130 37
rect 90 9 130 21
<< labels >>
rlabel metal1 210 148 250 188 0 D
port 1 nsew
rlabel metal1 90 9 130 49 0 G
port 2 nsew
rlabel metal1 150 67 190 107 0 S
port 3 nsew
rlabel metal1 30 55 70 190 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 318 245
string generated_by layout/leaf/draw_short_pmos.tcl
<< end >>
