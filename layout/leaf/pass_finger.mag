magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 1150 2160
<< nwell >>
rect 0 0 150 1160
<< pmos >>
rect 65 110 85 1110
<< pdiff >>
rect 31 1089 65 1110
rect 31 117 38 1089
rect 54 117 65 1089
rect 31 110 65 117
rect 85 1089 119 1110
rect 85 117 96 1089
rect 112 117 119 1089
rect 85 110 119 117
<< pdiffc >>
rect 38 117 54 1089
rect 96 117 112 1089
<< nsubdiff >>
rect 24 55 126 70
rect 24 39 31 55
rect 119 39 126 55
rect 24 24 126 39
<< nsubdiffcont >>
rect 31 39 119 55
<< poly >>
rect 60 1142 90 1149
rect 60 1126 67 1142
rect 83 1126 90 1142
rect 60 1119 90 1126
rect 65 1110 85 1119
rect 65 92 85 110
<< polycont >>
rect 67 1126 83 1142
<< metal1 >>
rect 0 1142 150 1160
rect 0 1126 67 1142
rect 83 1126 150 1142
rect 0 1116 150 1126
rect 11 1089 64 1094
rect 11 117 38 1089
rect 54 117 64 1089
rect 11 70 64 117
rect 86 1089 139 1094
rect 86 117 96 1089
rect 112 117 139 1089
rect 86 110 139 117
rect 0 55 150 70
rect 0 39 31 55
rect 119 39 150 55
rect 0 0 150 39
<< labels >>
rlabel metal1 86 590 139 620 0 D
port 1 nsew
rlabel metal1 0 1116 150 1160 0 G
port 2 nsew
rlabel metal1 0 0 150 70 0 S
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 150 1160
string generated_by layout/leaf/draw_pass_finger.tcl
<< end >>
