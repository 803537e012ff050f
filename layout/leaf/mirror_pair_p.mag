magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 2152 1430
<< metal1 >>
rect 311 24 841 124
<< metal2 >>
rect 311 393 841 419
rect 311 325 841 351
rect 0 271 1152 297
rect 311 217 841 243
rect 311 149 841 175
use mirror_core_p  core
timestamp 0
transform 1 0 311 0 1 0
box 0 0 530 430
use mirror_dummy_p  dummy_left
timestamp 0
transform 1 0 0 0 1 0
box 0 0 311 430
use mirror_dummy_p  dummy_right
timestamp 0
transform -1 0 1152 0 1 0
box 0 0 311 430
<< labels >>
rlabel metal2 311 217 841 243 0 DA
port 1 nsew
rlabel metal2 311 149 841 175 0 GA
port 2 nsew
rlabel metal2 311 325 841 351 0 DB
port 3 nsew
rlabel metal2 311 393 841 419 0 GB
port 4 nsew
rlabel metal2 0 271 1152 297 0 S
port 5 nsew
rlabel metal1 311 24 841 124 0 B
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 1152 430
string generated_by layout/leaf/draw_mirror.tcl
<< end >>
