magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1962 2744 2346 2818
rect -1976 2570 2360 2744
rect -2000 -1482 2384 2570
rect -1976 -1976 2384 -1482
<< nmos >>
rect 92 344 292 744
<< ndiff >>
rect 24 730 92 744
rect 24 358 38 730
rect 70 358 92 730
rect 24 344 92 358
rect 292 730 360 744
rect 292 358 314 730
rect 346 358 360 730
rect 292 344 360 358
<< ndiffc >>
rect 38 358 70 730
rect 314 358 346 730
<< ptapdiff >>
rect 24 210 384 224
rect 24 38 38 210
rect 364 38 384 210
rect 24 24 384 38
<< ptapdiffcont >>
rect 38 38 364 210
<< poly >>
rect 92 804 292 818
rect 92 772 116 804
rect 268 772 292 804
rect 92 744 292 772
rect 92 308 292 344
<< polycont >>
rect 116 772 268 804
<< metal1 >>
rect 38 804 346 818
rect 38 772 116 804
rect 268 772 346 804
rect 38 740 346 772
rect 38 730 70 740
rect 33 564 38 573
rect 314 730 346 740
rect 70 564 75 573
rect 33 524 34 564
rect 74 524 75 564
rect 33 515 38 524
rect 70 515 75 524
rect 309 564 314 573
rect 346 564 351 573
rect 309 524 310 564
rect 350 524 351 564
rect 309 515 314 524
rect 38 348 70 358
rect 346 515 351 524
rect 314 348 346 358
rect 24 210 384 224
rect 24 38 38 210
rect 364 38 384 210
rect 24 24 384 38
<< via1 >>
rect 34 524 38 564
rect 38 524 70 564
rect 70 524 74 564
rect 310 524 314 564
rect 314 524 346 564
rect 346 524 350 564
<< metal2 >>
rect 0 564 384 570
rect 0 524 34 564
rect 74 524 310 564
rect 350 524 384 564
rect 0 518 384 524
<< properties >>
string FIXED_BBOX 0 0 384 836
string generated_by layout/leaf/draw_mirror.tcl
<< end >>
