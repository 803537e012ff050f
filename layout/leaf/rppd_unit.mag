magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1500 -1500 2000 4000
<< psubdiff >>
rect 0 26 190 34
rect 0 10 17 26
rect 173 10 190 26
rect 0 0 190 10
<< psubdiffcont >>
rect 17 10 173 26
<< poly >>
rect 45 2179 145 2186
rect 45 2163 52 2179
rect 138 2163 145 2179
rect 45 2143 145 2163
rect 45 123 145 143
rect 45 107 52 123
rect 138 107 145 123
rect 45 100 145 107
<< polycont >>
rect 52 2163 138 2179
rect 52 107 138 123
<< ppolyres >>
rect 45 143 145 2143
<< metal1 >>
rect 45 2179 145 2186
rect 45 2163 52 2179
rect 138 2163 145 2179
rect 45 2156 145 2163
rect 45 123 145 130
rect 45 107 52 123
rect 138 107 145 123
rect 45 100 145 107
rect 0 26 190 34
rect 0 10 17 26
rect 173 10 190 26
rect 0 0 190 10
<< labels >>
rlabel metal1 45 100 145 130 0 A
port 1 nsew
rlabel metal1 45 2156 145 2186 0 B
port 2 nsew
rlabel metal1 0 0 190 34 0 BULK
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 190 2220
string generated_by layout/leaf/draw_rppd_unit.tcl
string MASKHINTS_EXTBLOCK 27 82 163 2204
<< end >>
