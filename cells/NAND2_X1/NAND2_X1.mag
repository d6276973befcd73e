magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797771510
<< checkpaint >>
rect -2104 -1412 2680 3448
rect -2000 -2044 2576 -1412
<< nwell >>
rect -104 588 680 1448
<< hvnmos >>
rect 150 154 270 464
rect 320 154 440 464
<< hvpmos >>
rect 150 712 250 1112
rect 326 712 426 1112
<< hvndiff >>
rect 82 268 150 464
rect 82 168 96 268
rect 128 168 150 268
rect 82 154 150 168
rect 270 154 320 464
rect 440 450 508 464
rect 440 350 462 450
rect 494 350 508 450
rect 440 154 508 350
<< hvpdiff >>
rect 82 1098 150 1112
rect 82 998 96 1098
rect 128 998 150 1098
rect 82 712 150 998
rect 250 826 326 1112
rect 250 726 272 826
rect 304 726 326 826
rect 250 712 326 726
rect 426 1098 494 1112
rect 426 998 448 1098
rect 480 998 494 1098
rect 426 712 494 998
<< hvndiffc >>
rect 96 168 128 268
rect 462 350 494 450
<< hvpdiffc >>
rect 96 998 128 1098
rect 272 726 304 826
rect 448 998 480 1098
<< poly >>
rect 150 1112 250 1148
rect 326 1112 426 1148
rect 150 676 250 712
rect 326 684 426 712
rect 326 676 368 684
rect 150 538 270 676
rect 66 524 270 538
rect 66 492 80 524
rect 112 492 270 524
rect 66 478 270 492
rect 150 464 270 478
rect 320 652 368 676
rect 400 676 426 684
rect 400 652 440 676
rect 320 464 440 652
rect 150 118 270 154
rect 320 118 440 154
<< polycont >>
rect 80 492 112 524
rect 368 652 400 684
<< metal1 >>
rect 0 1300 576 1388
rect 96 1098 128 1300
rect 96 988 128 998
rect 448 1098 480 1300
rect 448 988 480 998
rect 272 826 304 836
rect 272 701 304 726
rect 74 524 118 701
rect 74 492 80 524
rect 112 492 118 524
rect 74 475 118 492
rect 266 512 310 701
rect 362 684 406 785
rect 362 652 368 684
rect 400 652 406 684
rect 362 559 406 652
rect 266 480 494 512
rect 266 475 310 480
rect 462 450 494 480
rect 462 340 494 350
rect 96 268 128 278
rect 96 44 128 168
rect 0 -44 576 44
<< labels >>
rlabel metal1 74 475 118 701 0 A
port 1 nsew signal input
rlabel metal1 362 559 406 785 0 B
port 2 nsew signal input
rlabel metal1 266 475 310 701 0 Y
port 3 nsew signal output
rlabel metal1 0 1300 576 1388 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 576 44 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 576 1344
string generated_by cells/NAND2_X1/NAND2_X1.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_PSD 0 588 576 1312
string MASKHINTS_THKOX -54 -54 630 1398
<< end >>
