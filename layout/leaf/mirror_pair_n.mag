magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -988 2114 1409
<< metal1 >>
rect 292 12 822 112
<< metal2 >>
rect 292 381 822 407
rect 292 313 822 339
rect 0 259 1114 285
rect 292 205 822 231
rect 292 137 822 163
use mirror_core_n  core
timestamp 0
transform 1 0 292 0 1 0
box 0 12 530 409
use mirror_dummy_n  dummy_left
timestamp 0
transform 1 0 0 0 1 0
box 0 12 292 409
use mirror_dummy_n  dummy_right
timestamp 0
transform -1 0 1114 0 1 0
box 0 12 292 409
<< labels >>
rlabel metal2 292 205 822 231 0 DA
port 1 nsew
rlabel metal2 292 137 822 163 0 GA
port 2 nsew
rlabel metal2 292 313 822 339 0 DB
port 3 nsew
rlabel metal2 292 381 822 407 0 GB
port 4 nsew
rlabel metal2 0 259 1114 285 0 S
port 5 nsew
rlabel metal1 292 12 822 112 0 B
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 1114 418
string generated_by layout/leaf/draw_mirror.tcl
<< end >>
