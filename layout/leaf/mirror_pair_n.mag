magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -988 1714 1409
<< metal1 >>
rect 192 12 522 112
<< metal2 >>
rect 192 381 522 407
rect 192 313 522 339
rect 0 259 714 285
rect 192 205 522 231
rect 192 137 522 163
use mirror_core_n  core
timestamp 0
transform 1 0 192 0 1 0
box 0 12 330 409
use mirror_dummy_n  dummy_left
timestamp 0
transform 1 0 0 0 1 0
box 0 12 192 409
use mirror_dummy_n  dummy_right
timestamp 0
transform -1 0 714 0 1 0
box 0 12 192 409
<< labels >>
rlabel metal2 192 205 522 231 0 DA
port 1 nsew
rlabel metal2 192 137 522 163 0 GA
port 2 nsew
rlabel metal2 192 313 522 339 0 DB
port 3 nsew
rlabel metal2 192 381 522 407 0 GB
port 4 nsew
rlabel metal2 0 259 714 285 0 S
port 5 nsew
rlabel metal1 192 12 522 112 0 B
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 714 418
string generated_by layout/leaf/draw_mirror.tcl
<< end >>
