magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 3060 2860
<< nwell >>
rect 0 0 1060 860
<< pmos >>
rect 92 368 492 768
rect 568 368 968 768
<< pdiff >>
rect 24 754 92 768
rect 24 382 38 754
rect 70 382 92 754
rect 24 368 92 382
rect 492 754 568 768
rect 492 382 514 754
rect 546 382 568 754
rect 492 368 568 382
rect 968 754 1036 768
rect 968 382 990 754
rect 1022 382 1036 754
rect 968 368 1036 382
<< pdiffc >>
rect 38 382 70 754
rect 514 382 546 754
rect 990 382 1022 754
<< ntapdiff >>
rect 0 234 1060 248
rect 0 62 20 234
rect 1040 62 1060 234
rect 0 48 1060 62
<< ntapdiffcont >>
rect 20 62 1040 234
<< poly >>
rect 568 828 968 842
rect 92 768 492 804
rect 568 796 592 828
rect 944 796 968 828
rect 568 768 968 796
rect 92 340 492 368
rect 92 308 116 340
rect 468 308 492 340
rect 568 332 968 368
rect 92 294 492 308
<< polycont >>
rect 592 796 944 828
rect 116 308 468 340
<< metal1 >>
rect 582 832 954 842
rect 582 828 748 832
rect 788 828 954 832
rect 582 796 592 828
rect 944 796 954 828
rect 582 792 748 796
rect 788 792 954 796
rect 582 790 954 792
rect 747 783 789 790
rect 38 754 70 764
rect 33 480 38 489
rect 514 754 546 764
rect 509 588 514 597
rect 990 754 1022 764
rect 985 696 990 705
rect 1022 696 1027 705
rect 985 656 986 696
rect 1026 656 1027 696
rect 985 647 990 656
rect 546 588 551 597
rect 509 548 510 588
rect 550 548 551 588
rect 509 539 514 548
rect 70 480 75 489
rect 33 440 34 480
rect 74 440 75 480
rect 33 431 38 440
rect 70 431 75 440
rect 38 372 70 382
rect 546 539 551 548
rect 514 372 546 382
rect 1022 647 1027 656
rect 990 372 1022 382
rect 271 346 313 353
rect 106 344 478 346
rect 106 340 272 344
rect 312 340 478 344
rect 106 308 116 340
rect 468 308 478 340
rect 106 304 272 308
rect 312 304 478 308
rect 106 294 478 304
rect 0 234 1060 248
rect 0 62 20 234
rect 1040 62 1060 234
rect 0 48 1060 62
<< via1 >>
rect 748 828 788 832
rect 748 796 788 828
rect 748 792 788 796
rect 986 656 990 696
rect 990 656 1022 696
rect 1022 656 1026 696
rect 510 548 514 588
rect 514 548 546 588
rect 546 548 550 588
rect 34 440 38 480
rect 38 440 70 480
rect 70 440 74 480
rect 272 340 312 344
rect 272 308 312 340
rect 272 304 312 308
<< metal2 >>
rect 0 832 1060 838
rect 0 792 748 832
rect 788 792 1060 832
rect 0 786 1060 792
rect 0 696 1060 702
rect 0 656 986 696
rect 1026 656 1060 696
rect 0 650 1060 656
rect 0 588 1060 594
rect 0 548 510 588
rect 550 548 1060 588
rect 0 542 1060 548
rect 0 480 1060 486
rect 0 440 34 480
rect 74 440 1060 480
rect 0 434 1060 440
rect 0 344 1060 350
rect 0 304 272 344
rect 312 304 1060 344
rect 0 298 1060 304
<< properties >>
string FIXED_BBOX 0 0 1060 860
string generated_by layout/leaf/draw_mirror.tcl
<< end >>
