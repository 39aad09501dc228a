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
rect 260 480 286 660
rect 368 630 468 660
rect 550 436 576 660
rect 652 436 678 660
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
rect 192 646 260 660
rect 192 614 206 646
rect 238 614 260 646
rect 192 480 260 614
rect 286 630 368 660
rect 468 646 550 660
rect 468 630 496 646
rect 286 594 354 630
rect 286 562 308 594
rect 340 562 354 594
rect 286 526 354 562
rect 482 614 496 630
rect 528 614 550 646
rect 286 494 308 526
rect 340 494 354 526
rect 286 480 354 494
rect 482 436 550 614
rect 576 618 652 660
rect 576 586 598 618
rect 630 586 652 618
rect 576 550 652 586
rect 576 518 598 550
rect 630 518 652 550
rect 576 482 652 518
rect 576 450 598 482
rect 630 450 652 482
rect 576 436 652 450
rect 678 646 746 660
rect 678 614 700 646
rect 732 614 746 646
rect 678 436 746 614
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
rect 206 614 238 646
rect 308 562 340 594
rect 496 614 528 646
rect 308 494 340 526
rect 598 586 630 618
rect 598 518 630 550
rect 598 450 630 482
rect 700 614 732 646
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
rect 260 660 286 696
rect 368 660 468 696
rect 550 660 576 696
rect 652 660 678 696
rect 368 578 468 630
rect 368 546 402 578
rect 434 546 468 578
rect 368 532 468 546
rect 260 428 286 480
rect 258 414 318 428
rect 550 420 576 436
rect 652 420 678 436
rect 258 382 272 414
rect 304 394 318 414
rect 482 406 678 420
rect 304 382 340 394
rect 258 368 340 382
rect 136 352 222 366
rect 136 332 176 352
rect 110 320 176 332
rect 208 320 222 352
rect 110 306 222 320
rect 110 288 136 306
rect 314 288 340 368
rect 482 374 496 406
rect 528 374 678 406
rect 482 360 678 374
rect 416 288 442 324
rect 626 126 652 360
rect 110 60 136 96
rect 314 70 340 96
rect 416 70 442 96
rect 314 44 442 70
rect 626 60 652 96
<< polycont >>
rect 402 546 434 578
rect 272 382 304 414
rect 176 320 208 352
rect 496 374 528 406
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
rect 196 646 248 712
rect 196 614 206 646
rect 238 614 248 646
rect 486 646 538 712
rect 486 614 496 646
rect 528 614 538 646
rect 690 646 742 712
rect 598 618 630 628
rect 308 594 340 604
rect 56 562 308 578
rect 690 614 700 646
rect 732 614 742 646
rect 598 578 630 586
rect 56 546 340 562
rect 392 546 402 578
rect 434 550 630 578
rect 434 546 598 550
rect 56 274 88 546
rect 308 526 340 546
rect 166 352 218 510
rect 566 518 598 546
rect 340 494 528 510
rect 308 478 528 494
rect 262 414 314 442
rect 262 382 272 414
rect 304 382 314 414
rect 262 372 314 382
rect 496 406 528 478
rect 496 364 528 374
rect 566 482 630 518
rect 566 450 598 482
rect 566 440 630 450
rect 166 320 176 352
rect 208 320 218 352
rect 166 310 218 320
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
rect 566 142 618 440
rect 250 110 260 142
rect 292 110 302 142
rect 250 44 302 110
rect 454 110 464 142
rect 496 110 506 142
rect 454 44 506 110
rect 598 110 618 142
rect 566 100 618 110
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
flabel metal1 166 310 218 510 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 262 372 314 442 0 FreeSans 160 0 0 0 CLK
port 2 nsew signal input
flabel metal1 566 100 618 578 0 FreeSans 160 0 0 0 Y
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
