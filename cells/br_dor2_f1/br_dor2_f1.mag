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
rect 155 96 181 288
rect 359 96 385 288
rect 563 96 589 288
rect 773 96 799 126
<< pmos >>
rect 410 480 436 660
rect 518 630 618 660
rect 700 436 726 660
rect 802 436 828 660
<< ndiff >>
rect 87 274 155 288
rect 87 242 101 274
rect 133 242 155 274
rect 87 206 155 242
rect 87 174 101 206
rect 133 174 155 206
rect 87 96 155 174
rect 181 142 249 288
rect 181 110 203 142
rect 235 110 249 142
rect 181 96 249 110
rect 291 274 359 288
rect 291 242 305 274
rect 337 242 359 274
rect 291 206 359 242
rect 291 174 305 206
rect 337 174 359 206
rect 291 96 359 174
rect 385 210 453 288
rect 385 178 407 210
rect 439 178 453 210
rect 385 142 453 178
rect 385 110 407 142
rect 439 110 453 142
rect 385 96 453 110
rect 495 142 563 288
rect 495 110 509 142
rect 541 110 563 142
rect 495 96 563 110
rect 589 274 657 288
rect 589 242 611 274
rect 643 242 657 274
rect 589 206 657 242
rect 589 174 611 206
rect 643 174 657 206
rect 589 96 657 174
rect 699 142 759 156
rect 699 110 713 142
rect 745 126 759 142
rect 813 142 873 156
rect 813 126 827 142
rect 745 110 773 126
rect 699 96 773 110
rect 799 110 827 126
rect 859 110 873 142
rect 799 96 873 110
<< pdiff >>
rect 342 646 410 660
rect 342 614 356 646
rect 388 614 410 646
rect 342 480 410 614
rect 436 630 518 660
rect 618 646 700 660
rect 618 630 646 646
rect 436 594 504 630
rect 436 562 458 594
rect 490 562 504 594
rect 436 526 504 562
rect 632 614 646 630
rect 678 614 700 646
rect 436 494 458 526
rect 490 494 504 526
rect 436 480 504 494
rect 632 436 700 614
rect 726 618 802 660
rect 726 586 748 618
rect 780 586 802 618
rect 726 550 802 586
rect 726 518 748 550
rect 780 518 802 550
rect 726 482 802 518
rect 726 450 748 482
rect 780 450 802 482
rect 726 436 802 450
rect 828 646 896 660
rect 828 614 850 646
rect 882 614 896 646
rect 828 436 896 614
<< ndiffc >>
rect 101 242 133 274
rect 101 174 133 206
rect 203 110 235 142
rect 305 242 337 274
rect 305 174 337 206
rect 407 178 439 210
rect 407 110 439 142
rect 509 110 541 142
rect 611 242 643 274
rect 611 174 643 206
rect 713 110 745 142
rect 827 110 859 142
<< pdiffc >>
rect 356 614 388 646
rect 458 562 490 594
rect 646 614 678 646
rect 458 494 490 526
rect 748 586 780 618
rect 748 518 780 550
rect 748 450 780 482
rect 850 614 882 646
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
rect 410 660 436 696
rect 518 660 618 696
rect 700 660 726 696
rect 802 660 828 696
rect 518 578 618 630
rect 518 546 552 578
rect 584 546 618 578
rect 518 532 618 546
rect 410 428 436 480
rect 354 414 436 428
rect 700 420 726 436
rect 802 420 828 436
rect 354 382 368 414
rect 400 394 436 414
rect 632 406 828 420
rect 400 382 589 394
rect 354 368 589 382
rect 162 352 222 366
rect 162 332 176 352
rect 155 320 176 332
rect 208 320 222 352
rect 155 306 222 320
rect 258 352 318 366
rect 258 320 272 352
rect 304 332 318 352
rect 304 320 385 332
rect 258 306 385 320
rect 155 288 181 306
rect 359 288 385 306
rect 563 288 589 368
rect 632 374 646 406
rect 678 374 828 406
rect 632 360 828 374
rect 773 126 799 360
rect 155 60 181 96
rect 359 60 385 96
rect 563 44 589 96
rect 773 60 799 96
<< polycont >>
rect 552 546 584 578
rect 368 382 400 414
rect 176 320 208 352
rect 272 320 304 352
rect 646 374 678 406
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
rect 346 646 398 712
rect 346 614 356 646
rect 388 614 398 646
rect 636 646 688 712
rect 636 614 646 646
rect 678 614 688 646
rect 840 646 892 712
rect 748 618 780 628
rect 458 594 490 604
rect 101 562 458 578
rect 840 614 850 646
rect 882 614 892 646
rect 748 578 780 586
rect 101 546 490 562
rect 542 546 552 578
rect 584 550 859 578
rect 584 546 748 550
rect 101 274 133 546
rect 458 526 490 546
rect 176 352 208 510
rect 176 310 208 320
rect 272 352 304 510
rect 368 414 400 510
rect 780 546 859 550
rect 490 494 678 510
rect 458 478 678 494
rect 368 372 400 382
rect 646 406 678 478
rect 748 482 780 518
rect 748 440 780 450
rect 646 364 678 374
rect 272 310 304 320
rect 133 242 305 274
rect 337 242 347 274
rect 397 242 611 274
rect 643 242 653 274
rect 101 206 133 242
rect 101 164 133 174
rect 305 206 337 242
rect 305 164 337 174
rect 397 210 449 242
rect 397 178 407 210
rect 439 178 449 210
rect 397 142 449 178
rect 601 206 653 242
rect 601 174 611 206
rect 643 174 653 206
rect 827 142 859 546
rect 193 110 203 142
rect 235 120 245 142
rect 397 120 407 142
rect 235 110 407 120
rect 439 110 449 142
rect 193 88 449 110
rect 499 110 509 142
rect 541 110 551 142
rect 499 44 551 110
rect 703 110 713 142
rect 745 110 755 142
rect 703 44 755 110
rect 827 100 859 110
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
flabel metal1 176 310 208 510 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 272 310 304 510 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 368 372 400 510 0 FreeSans 160 0 0 0 CLK
port 3 nsew signal input
flabel metal1 827 100 859 578 0 FreeSans 160 0 0 0 Y
port 4 nsew signal output
flabel metal1 0 712 960 800 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 960 44 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional
rlabel metal1 224 258 224 258 0 X
rlabel metal1 321 104 321 104 0 N1
<< properties >>
string FIXED_BBOX 0 0 960 756
string generator cells/br_dor2_f1/draw.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
