magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 1752 1430
<< metal1 >>
rect 211 24 541 124
<< metal2 >>
rect 211 393 541 419
rect 211 325 541 351
rect 0 271 752 297
rect 211 217 541 243
rect 211 149 541 175
use mirror_core_p  core
timestamp 0
transform 1 0 211 0 1 0
box 0 0 330 430
use mirror_dummy_p  dummy_left
timestamp 0
transform 1 0 0 0 1 0
box 0 0 211 430
use mirror_dummy_p  dummy_right
timestamp 0
transform -1 0 752 0 1 0
box 0 0 211 430
<< labels >>
rlabel metal2 211 217 541 243 0 DA
port 1 nsew
rlabel metal2 211 149 541 175 0 GA
port 2 nsew
rlabel metal2 211 325 541 351 0 DB
port 3 nsew
rlabel metal2 211 393 541 419 0 GB
port 4 nsew
rlabel metal2 0 271 752 297 0 S
port 5 nsew
rlabel metal1 211 24 541 124 0 B
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 752 430
string generated_by layout/leaf/draw_mirror.tcl
<< end >>
