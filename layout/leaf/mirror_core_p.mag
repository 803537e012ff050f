magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2660 2860
<< nwell >>
rect 0 0 660 860
<< pmos >>
rect 92 368 292 768
rect 368 368 568 768
<< pdiff >>
rect 24 754 92 768
rect 24 382 38 754
rect 70 382 92 754
rect 24 368 92 382
rect 292 754 368 768
rect 292 382 314 754
rect 346 382 368 754
rect 292 368 368 382
rect 568 754 636 768
rect 568 382 590 754
rect 622 382 636 754
rect 568 368 636 382
<< pdiffc >>
rect 38 382 70 754
rect 314 382 346 754
rect 590 382 622 754
<< ntapdiff >>
rect 0 234 660 248
rect 0 62 20 234
rect 640 62 660 234
rect 0 48 660 62
<< ntapdiffcont >>
rect 20 62 640 234
<< poly >>
rect 368 828 568 842
rect 92 768 292 804
rect 368 796 392 828
rect 544 796 568 828
rect 368 768 568 796
rect 92 340 292 368
rect 92 308 116 340
rect 268 308 292 340
rect 368 332 568 368
rect 92 294 292 308
<< polycont >>
rect 392 796 544 828
rect 116 308 268 340
<< metal1 >>
rect 382 832 554 842
rect 382 828 448 832
rect 488 828 554 832
rect 382 796 392 828
rect 544 796 554 828
rect 382 792 448 796
rect 488 792 554 796
rect 382 790 554 792
rect 447 783 489 790
rect 38 754 70 764
rect 33 480 38 489
rect 314 754 346 764
rect 309 588 314 597
rect 590 754 622 764
rect 585 696 590 705
rect 622 696 627 705
rect 585 656 586 696
rect 626 656 627 696
rect 585 647 590 656
rect 346 588 351 597
rect 309 548 310 588
rect 350 548 351 588
rect 309 539 314 548
rect 70 480 75 489
rect 33 440 34 480
rect 74 440 75 480
rect 33 431 38 440
rect 70 431 75 440
rect 38 372 70 382
rect 346 539 351 548
rect 314 372 346 382
rect 622 647 627 656
rect 590 372 622 382
rect 171 346 213 353
rect 106 344 278 346
rect 106 340 172 344
rect 212 340 278 344
rect 106 308 116 340
rect 268 308 278 340
rect 106 304 172 308
rect 212 304 278 308
rect 106 294 278 304
rect 0 234 660 248
rect 0 62 20 234
rect 640 62 660 234
rect 0 48 660 62
<< via1 >>
rect 448 828 488 832
rect 448 796 488 828
rect 448 792 488 796
rect 586 656 590 696
rect 590 656 622 696
rect 622 656 626 696
rect 310 548 314 588
rect 314 548 346 588
rect 346 548 350 588
rect 34 440 38 480
rect 38 440 70 480
rect 70 440 74 480
rect 172 340 212 344
rect 172 308 212 340
rect 172 304 212 308
<< metal2 >>
rect 0 832 660 838
rect 0 792 448 832
rect 488 792 660 832
rect 0 786 660 792
rect 0 696 660 702
rect 0 656 586 696
rect 626 656 660 696
rect 0 650 660 656
rect 0 588 660 594
rect 0 548 310 588
rect 350 548 660 588
rect 0 542 660 548
rect 0 480 660 486
rect 0 440 34 480
rect 74 440 660 480
rect 0 434 660 440
rect 0 344 660 350
rect 0 304 172 344
rect 212 304 660 344
rect 0 298 660 304
<< properties >>
string FIXED_BBOX 0 0 660 860
string generated_by layout/leaf/draw_mirror.tcl
<< end >>
