magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797771077
<< checkpaint >>
rect -2104 -1412 2488 3448
rect -2000 -2044 2384 -1412
<< nwell >>
rect -104 588 488 1448
<< hvnmos >>
rect 126 264 246 464
<< hvpmos >>
rect 146 712 246 1112
<< hvndiff >>
rect 58 378 126 464
rect 58 278 72 378
rect 104 278 126 378
rect 58 264 126 278
rect 246 450 314 464
rect 246 350 268 450
rect 300 350 314 450
rect 246 264 314 350
<< hvpdiff >>
rect 78 1098 146 1112
rect 78 998 92 1098
rect 124 998 146 1098
rect 78 712 146 998
rect 246 826 314 1112
rect 246 726 268 826
rect 300 726 314 826
rect 246 712 314 726
<< hvndiffc >>
rect 72 278 104 378
rect 268 350 300 450
<< hvpdiffc >>
rect 92 998 124 1098
rect 268 726 300 826
<< poly >>
rect 146 1112 246 1148
rect 146 698 246 712
rect 146 684 314 698
rect 146 676 268 684
rect 126 652 268 676
rect 300 652 314 684
rect 126 638 314 652
rect 126 500 172 638
rect 126 464 246 500
rect 126 228 246 264
<< polycont >>
rect 268 652 300 684
<< metal1 >>
rect 0 1300 384 1388
rect 92 1098 124 1300
rect 92 988 124 998
rect 268 826 300 836
rect 268 684 300 726
rect 268 642 300 652
rect 266 450 310 533
rect 72 378 104 388
rect 266 350 268 450
rect 300 350 310 450
rect 266 307 310 350
rect 72 44 104 278
rect 0 -44 384 44
<< labels >>
rlabel metal1 266 307 310 533 0 Y
port 1 nsew signal output
rlabel metal1 0 1300 384 1388 0 VDD
port 2 nsew power bidirectional
rlabel metal1 0 -44 384 44 0 VSS
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 1344
string generated_by cells/TIELO/TIELO.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_PSD 0 588 384 1312
string MASKHINTS_THKOX -54 -54 438 1398
<< end >>
