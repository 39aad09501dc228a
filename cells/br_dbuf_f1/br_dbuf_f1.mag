magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1650 2816 2834
rect -2000 -2044 2768 -1650
<< nwell >>
rect -48 350 816 834
<< nmos >>
rect 110 96 136 288
rect 314 96 340 288
rect 416 96 442 288
rect 626 96 652 126
<< pmos >>
rect 240 480 266 660
rect 348 630 448 660
rect 530 436 556 660
rect 632 436 658 660
<< ndiff >>
rect 42 274 110 288
rect 42 242 56 274
rect 88 242 110 274
rect 42 206 110 242
rect 42 174 56 206
rect 88 174 110 206
rect 42 96 110 174
rect 136 274 204 288
rect 136 242 158 274
rect 190 242 204 274
rect 136 206 204 242
rect 136 174 158 206
rect 190 174 204 206
rect 136 96 204 174
rect 246 142 314 288
rect 246 110 260 142
rect 292 110 314 142
rect 246 96 314 110
rect 340 274 416 288
rect 340 242 362 274
rect 394 242 416 274
rect 340 206 416 242
rect 340 174 362 206
rect 394 174 416 206
rect 340 96 416 174
rect 442 142 510 288
rect 442 110 464 142
rect 496 110 510 142
rect 442 96 510 110
rect 552 142 612 156
rect 552 110 566 142
rect 598 126 612 142
rect 666 142 726 156
rect 666 126 680 142
rect 598 110 626 126
rect 552 96 626 110
rect 652 110 680 126
rect 712 110 726 142
rect 652 96 726 110
<< pdiff >>
rect 172 646 240 660
rect 172 614 186 646
rect 218 614 240 646
rect 172 480 240 614
rect 266 630 348 660
rect 448 646 530 660
rect 448 630 476 646
rect 266 594 334 630
rect 266 562 288 594
rect 320 562 334 594
rect 266 526 334 562
rect 462 614 476 630
rect 508 614 530 646
rect 266 494 288 526
rect 320 494 334 526
rect 266 480 334 494
rect 462 436 530 614
rect 556 618 632 660
rect 556 586 578 618
rect 610 586 632 618
rect 556 550 632 586
rect 556 518 578 550
rect 610 518 632 550
rect 556 482 632 518
rect 556 450 578 482
rect 610 450 632 482
rect 556 436 632 450
rect 658 646 726 660
rect 658 614 680 646
rect 712 614 726 646
rect 658 436 726 614
<< ndiffc >>
rect 56 242 88 274
rect 56 174 88 206
rect 158 242 190 274
rect 158 174 190 206
rect 260 110 292 142
rect 362 242 394 274
rect 362 174 394 206
rect 464 110 496 142
rect 566 110 598 142
rect 680 110 712 142
<< pdiffc >>
rect 186 614 218 646
rect 288 562 320 594
rect 476 614 508 646
rect 288 494 320 526
rect 578 586 610 618
rect 578 518 610 550
rect 578 450 610 482
rect 680 614 712 646
<< psubdiff >>
rect 0 16 768 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 768 16
rect 0 -30 768 -16
<< nsubdiff >>
rect 0 772 768 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 768 772
rect 0 726 768 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
<< poly >>
rect 240 660 266 696
rect 348 660 448 696
rect 530 660 556 696
rect 632 660 658 696
rect 348 578 448 630
rect 348 546 382 578
rect 414 546 448 578
rect 348 532 448 546
rect 240 428 266 480
rect 206 414 266 428
rect 530 420 556 436
rect 632 420 658 436
rect 206 382 220 414
rect 252 394 266 414
rect 462 406 658 420
rect 252 382 340 394
rect 206 368 340 382
rect 110 352 170 366
rect 110 320 124 352
rect 156 320 170 352
rect 110 306 170 320
rect 110 288 136 306
rect 314 288 340 368
rect 462 374 476 406
rect 508 374 658 406
rect 462 360 658 374
rect 416 288 442 324
rect 626 126 652 360
rect 110 60 136 96
rect 314 70 340 96
rect 416 70 442 96
rect 314 44 442 70
rect 626 60 652 96
<< polycont >>
rect 382 546 414 578
rect 220 382 252 414
rect 124 320 156 352
rect 476 374 508 406
<< metal1 >>
rect 0 772 768 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 768 772
rect 0 712 768 740
rect 176 646 228 712
rect 176 614 186 646
rect 218 614 228 646
rect 466 646 518 712
rect 466 614 476 646
rect 508 614 518 646
rect 670 646 722 712
rect 578 618 610 628
rect 288 594 320 604
rect 56 562 288 578
rect 670 614 680 646
rect 712 614 722 646
rect 578 578 610 586
rect 56 546 320 562
rect 372 546 382 578
rect 414 550 610 578
rect 414 546 578 550
rect 56 274 88 546
rect 288 526 320 546
rect 124 352 156 510
rect 220 414 252 510
rect 566 518 578 546
rect 320 494 508 510
rect 288 478 508 494
rect 220 372 252 382
rect 476 406 508 478
rect 476 364 508 374
rect 566 482 610 518
rect 566 450 578 482
rect 566 440 610 450
rect 124 310 156 320
rect 88 242 98 274
rect 148 242 158 274
rect 190 242 362 274
rect 394 242 404 274
rect 56 206 88 242
rect 148 206 200 242
rect 148 174 158 206
rect 190 174 200 206
rect 352 206 404 242
rect 352 174 362 206
rect 394 174 404 206
rect 56 164 88 174
rect 566 142 598 440
rect 250 110 260 142
rect 292 110 302 142
rect 250 44 302 110
rect 454 110 464 142
rect 496 110 506 142
rect 454 44 506 110
rect 566 100 598 110
rect 670 110 680 142
rect 712 110 722 142
rect 670 44 722 110
rect 0 16 768 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 768 16
rect 0 -44 768 -16
use brdyn_tpl_8  template ../../build/template
transform 1 0 0 0 1 0
box 0 0 1 1
<< labels >>
flabel metal1 124 310 156 510 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 220 372 252 510 0 FreeSans 160 0 0 0 CLK
port 2 nsew signal input
flabel metal1 566 100 598 578 0 FreeSans 160 0 0 0 Y
port 3 nsew signal output
flabel metal1 0 712 768 800 0 FreeSans 160 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 0 -44 768 44 0 FreeSans 160 0 0 0 VSS
port 5 nsew ground bidirectional
rlabel ndiffc 77 258 77 258 0 X
rlabel metal1 276 258 276 258 0 N1
<< properties >>
string FIXED_BBOX 0 0 768 756
string generator cells/br_dbuf_f1/draw.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
