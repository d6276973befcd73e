magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797832416
<< checkpaint >>
rect -2104 -1412 2968 3448
rect -2000 -2044 2864 -1412
<< nwell >>
rect -104 588 968 1448
<< hvnmos >>
rect 90 66 210 464
rect 260 66 380 464
rect 430 66 550 464
rect 600 66 720 464
<< hvpmos >>
rect 90 712 190 1112
rect 266 712 366 1112
rect 442 712 542 1112
rect 618 712 718 1112
<< hvndiff >>
rect 22 180 90 464
rect 22 80 36 180
rect 68 80 90 180
rect 22 66 90 80
rect 210 66 260 464
rect 380 66 430 464
rect 550 66 600 464
rect 720 450 788 464
rect 720 350 742 450
rect 774 350 788 450
rect 720 66 788 350
<< hvpdiff >>
rect 22 1098 90 1112
rect 22 998 36 1098
rect 68 998 90 1098
rect 22 712 90 998
rect 190 848 266 1112
rect 190 748 212 848
rect 244 748 266 848
rect 190 712 266 748
rect 366 1098 442 1112
rect 366 998 388 1098
rect 420 998 442 1098
rect 366 712 442 998
rect 542 848 618 1112
rect 542 748 564 848
rect 596 748 618 848
rect 542 712 618 748
rect 718 1098 786 1112
rect 718 998 740 1098
rect 772 998 786 1098
rect 718 712 786 998
<< hvndiffc >>
rect 36 80 68 180
rect 742 350 774 450
<< hvpdiffc >>
rect 36 998 68 1098
rect 212 748 244 848
rect 388 998 420 1098
rect 564 748 596 848
rect 740 998 772 1098
<< poly >>
rect 90 1112 190 1148
rect 266 1112 366 1148
rect 442 1112 542 1148
rect 618 1112 718 1148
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
rect 258 478 380 492
rect 90 464 210 478
rect 260 464 380 478
rect 430 524 550 676
rect 430 492 464 524
rect 496 492 550 524
rect 430 464 550 492
rect 600 524 720 676
rect 600 492 656 524
rect 688 492 720 524
rect 600 464 720 492
rect 90 30 210 66
rect 260 30 380 66
rect 430 30 550 66
rect 600 30 720 66
<< polycont >>
rect 80 492 112 524
rect 272 492 304 524
rect 464 492 496 524
rect 656 492 688 524
<< metal1 >>
rect 0 1300 864 1388
rect 36 1098 68 1300
rect 36 988 68 998
rect 388 1098 420 1300
rect 388 988 420 998
rect 740 1098 772 1300
rect 740 988 772 998
rect 212 848 244 858
rect 564 848 596 858
rect 244 748 564 770
rect 596 748 790 770
rect 212 738 790 748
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
rect 650 524 694 701
rect 650 492 656 524
rect 688 492 694 524
rect 746 507 790 738
rect 650 475 694 492
rect 742 475 790 507
rect 742 450 774 475
rect 742 340 774 350
rect 36 180 68 190
rect 36 44 68 80
rect 0 -44 864 44
<< labels >>
rlabel metal1 74 475 118 701 0 A
port 1 nsew signal input
rlabel metal1 266 475 310 701 0 B
port 2 nsew signal input
rlabel metal1 458 475 502 701 0 C
port 3 nsew signal input
rlabel metal1 650 475 694 701 0 D
port 4 nsew signal input
rlabel metal1 746 475 790 701 0 Y
port 5 nsew signal output
rlabel metal1 0 1300 864 1388 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -44 864 44 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 864 1344
string generated_by cells/NAND4_X1/NAND4_X1.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_PSD 0 588 864 1312
string MASKHINTS_THKOX -54 -54 918 1398
<< end >>
