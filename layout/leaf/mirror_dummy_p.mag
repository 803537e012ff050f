magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2422 2860
<< nwell >>
rect 0 0 422 860
<< pmos >>
rect 130 368 330 768
<< pdiff >>
rect 62 754 130 768
rect 62 382 76 754
rect 108 382 130 754
rect 62 368 130 382
rect 330 754 398 768
rect 330 382 352 754
rect 384 382 398 754
rect 330 368 398 382
<< pdiffc >>
rect 76 382 108 754
rect 352 382 384 754
<< ntapdiff >>
rect 48 234 422 248
rect 48 62 62 234
rect 402 62 422 234
rect 48 48 422 62
<< ntapdiffcont >>
rect 62 62 402 234
<< poly >>
rect 130 828 330 842
rect 130 796 154 828
rect 306 796 330 828
rect 130 768 330 796
rect 130 332 330 368
<< polycont >>
rect 154 796 306 828
<< metal1 >>
rect 76 828 384 842
rect 76 796 154 828
rect 306 796 384 828
rect 76 764 384 796
rect 76 754 108 764
rect 71 588 76 597
rect 352 754 384 764
rect 108 588 113 597
rect 71 548 72 588
rect 112 548 113 588
rect 71 539 76 548
rect 108 539 113 548
rect 347 588 352 597
rect 384 588 389 597
rect 347 548 348 588
rect 388 548 389 588
rect 347 539 352 548
rect 76 372 108 382
rect 384 539 389 548
rect 352 372 384 382
rect 48 234 422 248
rect 48 62 62 234
rect 402 62 422 234
rect 48 48 422 62
<< via1 >>
rect 72 548 76 588
rect 76 548 108 588
rect 108 548 112 588
rect 348 548 352 588
rect 352 548 384 588
rect 384 548 388 588
<< metal2 >>
rect 0 588 422 594
rect 0 548 72 588
rect 112 548 348 588
rect 388 548 422 588
rect 0 542 422 548
<< properties >>
string FIXED_BBOX 0 0 422 860
string generated_by layout/leaf/draw_mirror.tcl
<< end >>
