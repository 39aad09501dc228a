magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1650 3200 2834
rect -2000 -2044 3152 -1650
<< nwell >>
rect -48 350 1200 834
<< nmos >>
rect 98 96 124 288
rect 200 96 226 288
rect 302 96 328 288
rect 404 96 430 288
rect 608 96 634 288
rect 710 96 736 288
rect 812 96 838 288
rect 914 96 940 288
rect 1022 96 1048 126
<< pmos >>
rect 534 510 560 660
rect 636 510 662 660
rect 744 630 844 660
rect 926 436 952 660
rect 1028 436 1054 660
<< ndiff >>
rect 30 142 98 288
rect 30 110 44 142
rect 76 110 98 142
rect 30 96 98 110
rect 124 274 200 288
rect 124 242 146 274
rect 178 242 200 274
rect 124 206 200 242
rect 124 174 146 206
rect 178 174 200 206
rect 124 96 200 174
rect 226 142 302 288
rect 226 110 248 142
rect 280 110 302 142
rect 226 96 302 110
rect 328 274 404 288
rect 328 242 350 274
rect 382 242 404 274
rect 328 206 404 242
rect 328 174 350 206
rect 382 174 404 206
rect 328 96 404 174
rect 430 142 498 288
rect 430 110 452 142
rect 484 110 498 142
rect 430 96 498 110
rect 540 142 608 288
rect 540 110 554 142
rect 586 110 608 142
rect 540 96 608 110
rect 634 274 710 288
rect 634 242 656 274
rect 688 242 710 274
rect 634 206 710 242
rect 634 174 656 206
rect 688 174 710 206
rect 634 96 710 174
rect 736 142 812 288
rect 736 110 758 142
rect 790 110 812 142
rect 736 96 812 110
rect 838 274 914 288
rect 838 242 860 274
rect 892 242 914 274
rect 838 206 914 242
rect 838 174 860 206
rect 892 174 914 206
rect 838 96 914 174
rect 940 142 1008 288
rect 940 110 962 142
rect 994 126 1008 142
rect 1062 142 1122 156
rect 1062 126 1076 142
rect 994 110 1022 126
rect 940 96 1022 110
rect 1048 110 1076 126
rect 1108 110 1122 142
rect 1048 96 1122 110
<< pdiff >>
rect 466 624 534 660
rect 466 592 480 624
rect 512 592 534 624
rect 466 556 534 592
rect 466 524 480 556
rect 512 524 534 556
rect 466 510 534 524
rect 560 646 636 660
rect 560 614 582 646
rect 614 614 636 646
rect 560 510 636 614
rect 662 630 744 660
rect 844 646 926 660
rect 844 630 872 646
rect 662 624 730 630
rect 662 592 684 624
rect 716 592 730 624
rect 662 556 730 592
rect 662 524 684 556
rect 716 524 730 556
rect 858 614 872 630
rect 904 614 926 646
rect 662 510 730 524
rect 858 436 926 614
rect 952 618 1028 660
rect 952 586 974 618
rect 1006 586 1028 618
rect 952 550 1028 586
rect 952 518 974 550
rect 1006 518 1028 550
rect 952 482 1028 518
rect 952 450 974 482
rect 1006 450 1028 482
rect 952 436 1028 450
rect 1054 646 1122 660
rect 1054 614 1076 646
rect 1108 614 1122 646
rect 1054 436 1122 614
<< ndiffc >>
rect 44 110 76 142
rect 146 242 178 274
rect 146 174 178 206
rect 248 110 280 142
rect 350 242 382 274
rect 350 174 382 206
rect 452 110 484 142
rect 554 110 586 142
rect 656 242 688 274
rect 656 174 688 206
rect 758 110 790 142
rect 860 242 892 274
rect 860 174 892 206
rect 962 110 994 142
rect 1076 110 1108 142
<< pdiffc >>
rect 480 592 512 624
rect 480 524 512 556
rect 582 614 614 646
rect 684 592 716 624
rect 684 524 716 556
rect 872 614 904 646
rect 974 586 1006 618
rect 974 518 1006 550
rect 974 450 1006 482
rect 1076 614 1108 646
<< psubdiff >>
rect 0 16 1152 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1152 16
rect 0 -30 1152 -16
<< nsubdiff >>
rect 0 772 1152 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1152 772
rect 0 726 1152 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
<< poly >>
rect 534 660 560 696
rect 636 660 662 696
rect 744 660 844 696
rect 926 660 952 696
rect 1028 660 1054 696
rect 744 578 844 630
rect 744 546 778 578
rect 810 546 844 578
rect 744 532 844 546
rect 534 428 560 510
rect 636 428 662 510
rect 534 414 662 428
rect 926 420 952 436
rect 1028 420 1054 436
rect 534 382 560 414
rect 592 382 662 414
rect 534 368 662 382
rect 858 406 1054 420
rect 858 374 872 406
rect 904 374 1054 406
rect 162 352 222 366
rect 162 332 176 352
rect 98 320 176 332
rect 208 332 222 352
rect 328 352 414 366
rect 328 332 368 352
rect 208 320 226 332
rect 98 306 226 320
rect 98 288 124 306
rect 200 288 226 306
rect 302 320 368 332
rect 400 332 414 352
rect 400 320 430 332
rect 302 306 430 320
rect 302 288 328 306
rect 404 288 430 306
rect 608 288 634 368
rect 858 360 1054 374
rect 710 288 736 324
rect 812 288 838 324
rect 914 288 940 324
rect 1022 126 1048 360
rect 98 60 124 96
rect 200 60 226 96
rect 302 60 328 96
rect 404 60 430 96
rect 608 70 634 96
rect 710 70 736 96
rect 812 70 838 96
rect 914 70 940 96
rect 608 44 940 70
rect 1022 60 1048 96
<< polycont >>
rect 778 546 810 578
rect 560 382 592 414
rect 872 374 904 406
rect 176 320 208 352
rect 368 320 400 352
<< metal1 >>
rect 0 772 1152 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1152 772
rect 0 712 1152 740
rect 572 646 624 712
rect 480 624 512 634
rect 572 614 582 646
rect 614 614 624 646
rect 862 646 914 712
rect 684 624 716 634
rect 480 578 512 592
rect 862 614 872 646
rect 904 614 914 646
rect 1066 646 1118 712
rect 974 618 1006 628
rect 684 578 716 592
rect 1066 614 1076 646
rect 1108 614 1118 646
rect 974 578 1006 586
rect 44 556 716 578
rect 44 546 480 556
rect 44 274 76 546
rect 512 546 684 556
rect 480 514 512 524
rect 768 546 778 578
rect 810 550 1118 578
rect 810 546 974 550
rect 684 510 716 524
rect 1006 546 1118 550
rect 166 352 218 510
rect 166 320 176 352
rect 208 320 218 352
rect 166 310 218 320
rect 358 352 410 510
rect 550 414 602 510
rect 684 478 904 510
rect 550 382 560 414
rect 592 382 602 414
rect 550 372 602 382
rect 872 406 904 478
rect 974 482 1006 518
rect 974 440 1006 450
rect 872 364 904 374
rect 358 320 368 352
rect 400 320 410 352
rect 358 310 410 320
rect 44 242 146 274
rect 178 242 188 274
rect 340 242 350 274
rect 382 242 656 274
rect 688 242 860 274
rect 892 242 902 274
rect 146 206 178 242
rect 340 206 392 242
rect 340 174 350 206
rect 382 174 392 206
rect 646 206 698 242
rect 646 174 656 206
rect 688 174 698 206
rect 850 206 902 242
rect 850 174 860 206
rect 892 174 902 206
rect 146 164 178 174
rect 1066 142 1118 546
rect 34 110 44 142
rect 76 120 86 142
rect 238 120 248 142
rect 76 110 248 120
rect 280 120 290 142
rect 442 120 452 142
rect 280 110 452 120
rect 484 110 494 142
rect 34 88 494 110
rect 544 110 554 142
rect 586 110 596 142
rect 544 44 596 110
rect 748 110 758 142
rect 790 110 800 142
rect 748 44 800 110
rect 952 110 962 142
rect 994 110 1004 142
rect 952 44 1004 110
rect 1066 110 1076 142
rect 1108 110 1118 142
rect 1066 100 1118 110
rect 0 16 1152 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1152 16
rect 0 -44 1152 -16
use brdyn_tpl_12  template ../../build/template
transform 1 0 0 0 1 0
box 0 0 1 1
<< labels >>
flabel metal1 166 310 218 510 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 358 310 410 510 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 550 372 602 510 0 FreeSans 160 0 0 0 CLK
port 3 nsew signal input
flabel metal1 1066 100 1118 578 0 FreeSans 160 0 0 0 Y
port 4 nsew signal output
flabel metal1 0 712 1152 800 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 1152 44 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional
rlabel metal1 116 258 116 258 0 X
rlabel metal1 264 104 264 104 0 N1
rlabel metal1 621 258 621 258 0 N2
<< properties >>
string FIXED_BBOX 0 0 1152 756
string generator cells/br_dand2_f1/draw.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
