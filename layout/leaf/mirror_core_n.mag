magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1632 2814 2568 2818
rect -2000 -1976 2660 2814
<< nmos >>
rect 92 344 292 744
rect 368 344 568 744
<< ndiff >>
rect 24 730 92 744
rect 24 358 38 730
rect 70 358 92 730
rect 24 344 92 358
rect 292 730 368 744
rect 292 358 314 730
rect 346 358 368 730
rect 292 344 368 358
rect 568 730 636 744
rect 568 358 590 730
rect 622 358 636 730
rect 568 344 636 358
<< ndiffc >>
rect 38 358 70 730
rect 314 358 346 730
rect 590 358 622 730
<< ptapdiff >>
rect 0 210 660 224
rect 0 38 20 210
rect 640 38 660 210
rect 0 24 660 38
<< ptapdiffcont >>
rect 20 38 640 210
<< poly >>
rect 368 804 568 818
rect 92 744 292 780
rect 368 772 392 804
rect 544 772 568 804
rect 368 744 568 772
rect 92 316 292 344
rect 92 284 116 316
rect 268 284 292 316
rect 368 308 568 344
rect 92 270 292 284
<< polycont >>
rect 392 772 544 804
rect 116 284 268 316
<< metal1 >>
rect 382 808 554 818
rect 382 804 448 808
rect 488 804 554 808
rect 382 772 392 804
rect 544 772 554 804
rect 382 768 448 772
rect 488 768 554 772
rect 382 766 554 768
rect 447 759 489 766
rect 38 730 70 740
rect 33 456 38 465
rect 314 730 346 740
rect 309 564 314 573
rect 590 730 622 740
rect 585 672 590 681
rect 622 672 627 681
rect 585 632 586 672
rect 626 632 627 672
rect 585 623 590 632
rect 346 564 351 573
rect 309 524 310 564
rect 350 524 351 564
rect 309 515 314 524
rect 70 456 75 465
rect 33 416 34 456
rect 74 416 75 456
rect 33 407 38 416
rect 70 407 75 416
rect 38 348 70 358
rect 346 515 351 524
rect 314 348 346 358
rect 622 623 627 632
rect 590 348 622 358
rect 171 322 213 329
rect 106 320 278 322
rect 106 316 172 320
rect 212 316 278 320
rect 106 284 116 316
rect 268 284 278 316
rect 106 280 172 284
rect 212 280 278 284
rect 106 270 278 280
rect 0 210 660 224
rect 0 38 20 210
rect 640 38 660 210
rect 0 24 660 38
<< via1 >>
rect 448 804 488 808
rect 448 772 488 804
rect 448 768 488 772
rect 586 632 590 672
rect 590 632 622 672
rect 622 632 626 672
rect 310 524 314 564
rect 314 524 346 564
rect 346 524 350 564
rect 34 416 38 456
rect 38 416 70 456
rect 70 416 74 456
rect 172 316 212 320
rect 172 284 212 316
rect 172 280 212 284
<< metal2 >>
rect 0 808 660 814
rect 0 768 448 808
rect 488 768 660 808
rect 0 762 660 768
rect 0 672 660 678
rect 0 632 586 672
rect 626 632 660 672
rect 0 626 660 632
rect 0 564 660 570
rect 0 524 310 564
rect 350 524 660 564
rect 0 518 660 524
rect 0 456 660 462
rect 0 416 34 456
rect 74 416 660 456
rect 0 410 660 416
rect 0 320 660 326
rect 0 280 172 320
rect 212 280 660 320
rect 0 274 660 280
<< properties >>
string FIXED_BBOX 0 0 660 836
string generated_by layout/leaf/draw_mirror.tcl
<< end >>
