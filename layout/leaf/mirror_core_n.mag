magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1432 2814 2968 2818
rect -2000 -1976 3060 2814
<< nmos >>
rect 92 344 492 744
rect 568 344 968 744
<< ndiff >>
rect 24 730 92 744
rect 24 358 38 730
rect 70 358 92 730
rect 24 344 92 358
rect 492 730 568 744
rect 492 358 514 730
rect 546 358 568 730
rect 492 344 568 358
rect 968 730 1036 744
rect 968 358 990 730
rect 1022 358 1036 730
rect 968 344 1036 358
<< ndiffc >>
rect 38 358 70 730
rect 514 358 546 730
rect 990 358 1022 730
<< ptapdiff >>
rect 0 210 1060 224
rect 0 38 20 210
rect 1040 38 1060 210
rect 0 24 1060 38
<< ptapdiffcont >>
rect 20 38 1040 210
<< poly >>
rect 568 804 968 818
rect 92 744 492 780
rect 568 772 592 804
rect 944 772 968 804
rect 568 744 968 772
rect 92 316 492 344
rect 92 284 116 316
rect 468 284 492 316
rect 568 308 968 344
rect 92 270 492 284
<< polycont >>
rect 592 772 944 804
rect 116 284 468 316
<< metal1 >>
rect 582 808 954 818
rect 582 804 748 808
rect 788 804 954 808
rect 582 772 592 804
rect 944 772 954 804
rect 582 768 748 772
rect 788 768 954 772
rect 582 766 954 768
rect 747 759 789 766
rect 38 730 70 740
rect 33 456 38 465
rect 514 730 546 740
rect 509 564 514 573
rect 990 730 1022 740
rect 985 672 990 681
rect 1022 672 1027 681
rect 985 632 986 672
rect 1026 632 1027 672
rect 985 623 990 632
rect 546 564 551 573
rect 509 524 510 564
rect 550 524 551 564
rect 509 515 514 524
rect 70 456 75 465
rect 33 416 34 456
rect 74 416 75 456
rect 33 407 38 416
rect 70 407 75 416
rect 38 348 70 358
rect 546 515 551 524
rect 514 348 546 358
rect 1022 623 1027 632
rect 990 348 1022 358
rect 271 322 313 329
rect 106 320 478 322
rect 106 316 272 320
rect 312 316 478 320
rect 106 284 116 316
rect 468 284 478 316
rect 106 280 272 284
rect 312 280 478 284
rect 106 270 478 280
rect 0 210 1060 224
rect 0 38 20 210
rect 1040 38 1060 210
rect 0 24 1060 38
<< via1 >>
rect 748 804 788 808
rect 748 772 788 804
rect 748 768 788 772
rect 986 632 990 672
rect 990 632 1022 672
rect 1022 632 1026 672
rect 510 524 514 564
rect 514 524 546 564
rect 546 524 550 564
rect 34 416 38 456
rect 38 416 70 456
rect 70 416 74 456
rect 272 316 312 320
rect 272 284 312 316
rect 272 280 312 284
<< metal2 >>
rect 0 808 1060 814
rect 0 768 748 808
rect 788 768 1060 808
rect 0 762 1060 768
rect 0 672 1060 678
rect 0 632 986 672
rect 1026 632 1060 672
rect 0 626 1060 632
rect 0 564 1060 570
rect 0 524 510 564
rect 550 524 1060 564
rect 0 518 1060 524
rect 0 456 1060 462
rect 0 416 34 456
rect 74 416 1060 456
rect 0 410 1060 416
rect 0 320 1060 326
rect 0 280 272 320
rect 312 280 1060 320
rect 0 274 1060 280
<< properties >>
string FIXED_BBOX 0 0 1060 836
string generated_by layout/leaf/draw_mirror.tcl
<< end >>
