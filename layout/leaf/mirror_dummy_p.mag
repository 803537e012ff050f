magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2622 2860
<< nwell >>
rect 0 0 622 860
<< pmos >>
rect 130 368 530 768
<< pdiff >>
rect 62 754 130 768
rect 62 382 76 754
rect 108 382 130 754
rect 62 368 130 382
rect 530 754 598 768
rect 530 382 552 754
rect 584 382 598 754
rect 530 368 598 382
<< pdiffc >>
rect 76 382 108 754
rect 552 382 584 754
<< ntapdiff >>
rect 48 234 622 248
rect 48 62 62 234
rect 602 62 622 234
rect 48 48 622 62
<< ntapdiffcont >>
rect 62 62 602 234
<< poly >>
rect 130 828 530 842
rect 130 796 154 828
rect 506 796 530 828
rect 130 768 530 796
rect 130 332 530 368
<< polycont >>
rect 154 796 506 828
<< metal1 >>
rect 76 828 584 842
rect 76 796 154 828
rect 506 796 584 828
rect 76 764 584 796
rect 76 754 108 764
rect 71 588 76 597
rect 552 754 584 764
rect 108 588 113 597
rect 71 548 72 588
rect 112 548 113 588
rect 71 539 76 548
rect 108 539 113 548
rect 547 588 552 597
rect 584 588 589 597
rect 547 548 548 588
rect 588 548 589 588
rect 547 539 552 548
rect 76 372 108 382
rect 584 539 589 548
rect 552 372 584 382
rect 48 234 622 248
rect 48 62 62 234
rect 602 62 622 234
rect 48 48 622 62
<< via1 >>
rect 72 548 76 588
rect 76 548 108 588
rect 108 548 112 588
rect 548 548 552 588
rect 552 548 584 588
rect 584 548 588 588
<< metal2 >>
rect 0 588 622 594
rect 0 548 72 588
rect 112 548 548 588
rect 588 548 622 588
rect 0 542 622 548
<< properties >>
string FIXED_BBOX 0 0 622 860
string generated_by layout/leaf/draw_mirror.tcl
<< end >>
