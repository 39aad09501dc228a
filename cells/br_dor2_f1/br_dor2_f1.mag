magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1650 3008 2834
rect -2000 -2044 2960 -1650
<< nwell >>
rect -48 350 1008 834
<< nmos >>
rect 345 96 371 288
rect 447 96 473 288
rect 549 96 575 288
rect 657 96 683 126
<< pmos >>
rect 390 480 416 660
rect 498 630 598 660
rect 680 436 706 660
rect 782 436 808 660
<< ndiff >>
rect 277 142 345 288
rect 277 110 291 142
rect 323 110 345 142
rect 277 96 345 110
rect 371 274 447 288
rect 371 242 393 274
rect 425 242 447 274
rect 371 206 447 242
rect 371 174 393 206
rect 425 174 447 206
rect 371 96 447 174
rect 473 210 549 288
rect 473 178 495 210
rect 527 178 549 210
rect 473 142 549 178
rect 473 110 495 142
rect 527 110 549 142
rect 473 96 549 110
rect 575 142 643 288
rect 575 110 597 142
rect 629 126 643 142
rect 697 142 757 156
rect 697 126 711 142
rect 629 110 657 126
rect 575 96 657 110
rect 683 110 711 126
rect 743 110 757 142
rect 683 96 757 110
<< pdiff >>
rect 322 646 390 660
rect 322 614 336 646
rect 368 614 390 646
rect 322 480 390 614
rect 416 630 498 660
rect 598 646 680 660
rect 598 630 626 646
rect 416 594 484 630
rect 416 562 438 594
rect 470 562 484 594
rect 416 526 484 562
rect 612 614 626 630
rect 658 614 680 646
rect 416 494 438 526
rect 470 494 484 526
rect 416 480 484 494
rect 612 436 680 614
rect 706 618 782 660
rect 706 586 728 618
rect 760 586 782 618
rect 706 550 782 586
rect 706 518 728 550
rect 760 518 782 550
rect 706 482 782 518
rect 706 450 728 482
rect 760 450 782 482
rect 706 436 782 450
rect 808 646 876 660
rect 808 614 830 646
rect 862 614 876 646
rect 808 436 876 614
<< ndiffc >>
rect 291 110 323 142
rect 393 242 425 274
rect 393 174 425 206
rect 495 178 527 210
rect 495 110 527 142
rect 597 110 629 142
rect 711 110 743 142
<< pdiffc >>
rect 336 614 368 646
rect 438 562 470 594
rect 626 614 658 646
rect 438 494 470 526
rect 728 586 760 618
rect 728 518 760 550
rect 728 450 760 482
rect 830 614 862 646
<< psubdiff >>
rect 0 16 960 30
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
rect 928 -16 960 16
rect 0 -30 960 -16
<< nsubdiff >>
rect 0 772 960 786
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
rect 928 740 960 772
rect 0 726 960 740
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
<< poly >>
rect 390 660 416 696
rect 498 660 598 696
rect 680 660 706 696
rect 782 660 808 696
rect 498 578 598 630
rect 498 546 532 578
rect 564 546 598 578
rect 498 532 598 546
rect 66 448 126 462
rect 66 416 80 448
rect 112 428 126 448
rect 390 428 416 480
rect 112 416 575 428
rect 680 420 706 436
rect 782 420 808 436
rect 66 402 575 416
rect 162 352 222 366
rect 162 320 176 352
rect 208 332 222 352
rect 450 352 510 366
rect 450 332 464 352
rect 208 320 371 332
rect 162 306 371 320
rect 345 288 371 306
rect 447 320 464 332
rect 496 320 510 352
rect 447 306 510 320
rect 447 288 473 306
rect 549 288 575 402
rect 612 406 808 420
rect 612 374 626 406
rect 658 374 808 406
rect 612 360 808 374
rect 657 126 683 360
rect 345 60 371 96
rect 447 60 473 96
rect 549 44 575 96
rect 657 60 683 96
<< polycont >>
rect 532 546 564 578
rect 80 416 112 448
rect 176 320 208 352
rect 464 320 496 352
rect 626 374 658 406
<< metal1 >>
rect 0 772 960 800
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
rect 928 740 960 772
rect 0 712 960 740
rect 326 646 378 712
rect 326 614 336 646
rect 368 614 378 646
rect 616 646 668 712
rect 616 614 626 646
rect 658 614 668 646
rect 820 646 872 712
rect 728 618 760 628
rect 438 594 470 604
rect 291 562 438 578
rect 820 614 830 646
rect 862 614 872 646
rect 728 578 760 586
rect 291 546 470 562
rect 522 546 532 578
rect 564 550 760 578
rect 564 546 728 550
rect 70 448 122 510
rect 70 416 80 448
rect 112 416 122 448
rect 70 406 122 416
rect 166 352 218 510
rect 166 320 176 352
rect 208 320 218 352
rect 166 310 218 320
rect 291 274 323 546
rect 438 526 470 546
rect 701 518 728 546
rect 470 494 658 510
rect 438 478 658 494
rect 454 352 506 442
rect 626 406 658 478
rect 626 364 658 374
rect 701 482 760 518
rect 701 450 728 482
rect 701 440 760 450
rect 454 320 464 352
rect 496 320 506 352
rect 454 310 506 320
rect 291 242 393 274
rect 425 242 435 274
rect 393 206 425 242
rect 393 164 425 174
rect 485 210 537 274
rect 485 178 495 210
rect 527 178 537 210
rect 485 142 537 178
rect 701 142 753 440
rect 281 110 291 142
rect 323 120 333 142
rect 485 120 495 142
rect 323 110 495 120
rect 527 110 537 142
rect 281 88 537 110
rect 587 110 597 142
rect 629 110 639 142
rect 587 44 639 110
rect 701 110 711 142
rect 743 110 753 142
rect 701 100 753 110
rect 0 16 960 44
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
rect 928 -16 960 16
rect 0 -44 960 -16
use brdyn_tpl_10  template ../../build/template
transform 1 0 0 0 1 0
box 0 0 1 1
<< labels >>
flabel metal1 166 310 218 510 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 454 310 506 442 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 70 406 122 510 0 FreeSans 160 0 0 0 CLK
port 3 nsew signal input
flabel metal1 701 100 753 578 0 FreeSans 160 0 0 0 Y
port 4 nsew signal output
flabel metal1 0 712 960 800 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 960 44 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional
rlabel metal1 363 258 363 258 0 X
rlabel metal1 409 104 409 104 0 N1
<< properties >>
string FIXED_BBOX 0 0 960 756
string generator cells/br_dor2_f1/draw.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
