magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1962 2744 2546 2818
rect -1976 2570 2560 2744
rect -2000 -1482 2584 2570
rect -1976 -1976 2584 -1482
<< nmos >>
rect 92 344 492 744
<< ndiff >>
rect 24 730 92 744
rect 24 358 38 730
rect 70 358 92 730
rect 24 344 92 358
rect 492 730 560 744
rect 492 358 514 730
rect 546 358 560 730
rect 492 344 560 358
<< ndiffc >>
rect 38 358 70 730
rect 514 358 546 730
<< ptapdiff >>
rect 24 210 584 224
rect 24 38 38 210
rect 564 38 584 210
rect 24 24 584 38
<< ptapdiffcont >>
rect 38 38 564 210
<< poly >>
rect 92 804 492 818
rect 92 772 116 804
rect 468 772 492 804
rect 92 744 492 772
rect 92 308 492 344
<< polycont >>
rect 116 772 468 804
<< metal1 >>
rect 38 804 546 818
rect 38 772 116 804
rect 468 772 546 804
rect 38 740 546 772
rect 38 730 70 740
rect 33 564 38 573
rect 514 730 546 740
rect 70 564 75 573
rect 33 524 34 564
rect 74 524 75 564
rect 33 515 38 524
rect 70 515 75 524
rect 509 564 514 573
rect 546 564 551 573
rect 509 524 510 564
rect 550 524 551 564
rect 509 515 514 524
rect 38 348 70 358
rect 546 515 551 524
rect 514 348 546 358
rect 24 210 584 224
rect 24 38 38 210
rect 564 38 584 210
rect 24 24 584 38
<< via1 >>
rect 34 524 38 564
rect 38 524 70 564
rect 70 524 74 564
rect 510 524 514 564
rect 514 524 546 564
rect 546 524 550 564
<< metal2 >>
rect 0 564 584 570
rect 0 524 34 564
rect 74 524 510 564
rect 550 524 584 564
rect 0 518 584 524
<< properties >>
string FIXED_BBOX 0 0 584 836
string generated_by layout/leaf/draw_mirror.tcl
<< end >>
