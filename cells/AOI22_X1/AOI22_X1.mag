magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797836960
<< checkpaint >>
rect -2104 -1412 2968 3448
rect -2000 -2044 2864 -1412
<< nwell >>
rect -104 588 968 1448
<< hvnmos >>
rect 90 154 210 464
rect 260 154 380 464
rect 456 154 576 464
rect 626 154 746 464
<< hvpmos >>
rect 90 712 190 1232
rect 266 712 366 1232
rect 442 712 542 1232
rect 618 712 718 1232
<< hvndiff >>
rect 22 268 90 464
rect 22 168 36 268
rect 68 168 90 268
rect 22 154 90 168
rect 210 154 260 464
rect 380 420 456 464
rect 380 320 402 420
rect 434 320 456 420
rect 380 154 456 320
rect 576 154 626 464
rect 746 268 814 464
rect 746 168 768 268
rect 800 168 814 268
rect 746 154 814 168
<< hvpdiff >>
rect 22 848 90 1232
rect 22 748 36 848
rect 68 748 90 848
rect 22 712 90 748
rect 190 1218 266 1232
rect 190 1118 212 1218
rect 244 1118 266 1218
rect 190 712 266 1118
rect 366 1196 442 1232
rect 366 748 388 1196
rect 420 748 442 1196
rect 366 712 442 748
rect 542 826 618 1232
rect 542 726 564 826
rect 596 726 618 826
rect 542 712 618 726
rect 718 1196 786 1232
rect 718 1096 740 1196
rect 772 1096 786 1196
rect 718 712 786 1096
<< hvndiffc >>
rect 36 168 68 268
rect 402 320 434 420
rect 768 168 800 268
<< hvpdiffc >>
rect 36 748 68 848
rect 212 1118 244 1218
rect 388 748 420 1196
rect 564 726 596 826
rect 740 1096 772 1196
<< poly >>
rect 90 1232 190 1268
rect 266 1232 366 1268
rect 442 1232 542 1268
rect 618 1232 718 1268
rect 90 676 190 712
rect 266 676 366 712
rect 442 676 542 712
rect 618 676 718 712
rect 66 524 210 676
rect 66 492 80 524
rect 112 492 210 524
rect 66 478 210 492
rect 258 524 380 676
rect 258 492 272 524
rect 304 492 380 524
rect 442 524 576 676
rect 442 500 464 524
rect 258 478 380 492
rect 450 492 464 500
rect 496 492 576 524
rect 618 524 746 676
rect 618 500 656 524
rect 450 478 576 492
rect 90 464 210 478
rect 260 464 380 478
rect 456 464 576 478
rect 626 492 656 500
rect 688 492 746 524
rect 626 464 746 492
rect 90 118 210 154
rect 260 118 380 154
rect 456 118 576 154
rect 626 118 746 154
<< polycont >>
rect 80 492 112 524
rect 272 492 304 524
rect 464 492 496 524
rect 656 492 688 524
<< metal1 >>
rect 0 1300 864 1388
rect 212 1218 244 1300
rect 212 1108 244 1118
rect 388 1196 772 1206
rect 36 848 68 858
rect 68 748 388 770
rect 420 1174 740 1196
rect 740 1086 772 1096
rect 36 738 420 748
rect 564 826 596 836
rect 74 524 118 701
rect 74 492 80 524
rect 112 492 118 524
rect 74 475 118 492
rect 266 524 310 701
rect 266 492 272 524
rect 304 492 310 524
rect 266 475 310 492
rect 458 524 502 701
rect 458 492 464 524
rect 496 492 502 524
rect 458 475 502 492
rect 554 617 596 726
rect 402 424 434 430
rect 554 424 598 617
rect 650 524 694 701
rect 650 492 656 524
rect 688 492 694 524
rect 650 475 694 492
rect 402 420 598 424
rect 434 392 598 420
rect 554 391 598 392
rect 402 310 434 320
rect 36 268 68 278
rect 36 44 68 168
rect 768 268 800 278
rect 768 44 800 168
rect 0 -44 864 44
<< labels >>
rlabel metal1 74 475 118 701 0 A1
port 1 nsew signal input
rlabel metal1 266 475 310 701 0 A2
port 2 nsew signal input
rlabel metal1 458 475 502 701 0 B1
port 3 nsew signal input
rlabel metal1 650 475 694 701 0 B2
port 4 nsew signal input
rlabel metal1 554 391 598 617 0 Y
port 5 nsew signal output
rlabel metal1 0 1300 864 1388 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -44 864 44 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 864 1344
string generated_by cells/AOI22_X1/AOI22_X1.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_PSD 0 588 864 1312
string MASKHINTS_THKOX -54 -54 918 1398
<< end >>
