magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1650 2336 2834
rect -2000 -2044 2288 -1650
<< nwell >>
rect -48 350 336 834
<< nmos >>
rect 134 118 160 192
<< pmos >>
rect 134 415 160 639
<< ndiff >>
rect 66 171 134 192
rect 66 139 80 171
rect 112 139 134 171
rect 66 118 134 139
rect 160 171 228 192
rect 160 139 182 171
rect 214 139 228 171
rect 160 118 228 139
<< pdiff >>
rect 66 625 134 639
rect 66 593 80 625
rect 112 593 134 625
rect 66 557 134 593
rect 66 525 80 557
rect 112 525 134 557
rect 66 489 134 525
rect 66 457 80 489
rect 112 457 134 489
rect 66 415 134 457
rect 160 625 228 639
rect 160 593 182 625
rect 214 593 228 625
rect 160 557 228 593
rect 160 525 182 557
rect 214 525 228 557
rect 160 489 228 525
rect 160 457 182 489
rect 214 457 228 489
rect 160 415 228 457
<< ndiffc >>
rect 80 139 112 171
rect 182 139 214 171
<< pdiffc >>
rect 80 593 112 625
rect 80 525 112 557
rect 80 457 112 489
rect 182 593 214 625
rect 182 525 214 557
rect 182 457 214 489
<< psubdiff >>
rect 0 16 288 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 288 16
rect 0 -30 288 -16
<< nsubdiff >>
rect 0 772 288 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 288 772
rect 0 726 288 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
<< poly >>
rect 134 639 160 675
rect 134 334 160 415
rect 134 320 222 334
rect 134 288 176 320
rect 208 288 222 320
rect 134 274 222 288
rect 134 192 160 274
rect 134 82 160 118
<< polycont >>
rect 176 288 208 320
<< metal1 >>
rect 0 772 288 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 288 772
rect 0 712 288 740
rect 70 625 122 635
rect 70 593 80 625
rect 112 593 122 625
rect 70 557 122 593
rect 70 525 80 557
rect 112 525 122 557
rect 70 489 122 525
rect 70 457 80 489
rect 112 457 122 489
rect 70 171 122 457
rect 172 625 224 712
rect 172 593 182 625
rect 214 593 224 625
rect 172 557 224 593
rect 172 525 182 557
rect 214 525 224 557
rect 172 489 224 525
rect 172 457 182 489
rect 214 457 224 489
rect 172 447 224 457
rect 166 320 218 386
rect 166 288 176 320
rect 208 288 218 320
rect 166 226 218 288
rect 70 139 80 171
rect 112 139 122 171
rect 70 129 122 139
rect 172 171 224 181
rect 172 139 182 171
rect 214 139 224 171
rect 172 44 224 139
rect 0 16 288 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 288 16
rect 0 -44 288 -16
use brdyn_tpl_3  template ../../build/template
transform 1 0 0 0 1 0
box 0 0 1 1
<< labels >>
flabel metal1 166 226 218 386 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 70 129 122 635 0 FreeSans 160 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 712 288 800 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -44 288 44 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 289 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
