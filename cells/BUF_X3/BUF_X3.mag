magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797721284
<< checkpaint >>
rect -2104 -1412 3160 3448
rect -2000 -2044 3056 -1412
<< nwell >>
rect -104 588 1160 1448
<< hvnmos >>
rect 324 164 444 464
rect 520 164 640 464
rect 716 164 836 464
<< hvpmos >>
rect 112 712 212 1012
rect 288 712 388 1012
rect 470 712 570 1112
rect 646 712 746 1112
rect 822 712 922 1112
<< hvndiff >>
rect 256 450 324 464
rect 256 350 270 450
rect 302 350 324 450
rect 256 164 324 350
rect 444 450 520 464
rect 444 178 466 450
rect 498 178 520 450
rect 444 164 520 178
rect 640 450 716 464
rect 640 178 662 450
rect 694 178 716 450
rect 640 164 716 178
rect 836 450 904 464
rect 836 178 858 450
rect 890 178 904 450
rect 836 164 904 178
<< hvpdiff >>
rect 402 1098 470 1112
rect 402 1012 416 1098
rect 44 998 112 1012
rect 44 898 58 998
rect 90 898 112 998
rect 44 712 112 898
rect 212 826 288 1012
rect 212 726 234 826
rect 266 726 288 826
rect 212 712 288 726
rect 388 726 416 1012
rect 448 726 470 1098
rect 388 712 470 726
rect 570 1098 646 1112
rect 570 726 592 1098
rect 624 726 646 1098
rect 570 712 646 726
rect 746 1098 822 1112
rect 746 726 768 1098
rect 800 726 822 1098
rect 746 712 822 726
rect 922 1098 990 1112
rect 922 726 944 1098
rect 976 726 990 1098
rect 922 712 990 726
<< hvndiffc >>
rect 270 350 302 450
rect 466 178 498 450
rect 662 178 694 450
rect 858 178 890 450
<< hvpdiffc >>
rect 58 898 90 998
rect 234 726 266 826
rect 416 726 448 1098
rect 592 726 624 1098
rect 768 726 800 1098
rect 944 726 976 1098
<< poly >>
rect 470 1112 570 1148
rect 646 1112 746 1148
rect 822 1112 922 1148
rect 162 1048 338 1052
rect 112 1026 388 1048
rect 112 1012 212 1026
rect 288 1012 388 1026
rect 112 676 212 712
rect 288 676 388 712
rect 470 698 570 712
rect 646 698 746 712
rect 822 698 922 712
rect 470 676 922 698
rect 324 500 350 676
rect 527 672 848 676
rect 527 618 553 672
rect 510 604 570 618
rect 510 572 524 604
rect 556 572 570 604
rect 510 558 570 572
rect 527 504 553 558
rect 527 500 742 504
rect 324 464 444 500
rect 520 478 836 500
rect 520 464 640 478
rect 716 464 836 478
rect 324 136 444 164
rect 324 128 368 136
rect 354 104 368 128
rect 400 128 444 136
rect 520 128 640 164
rect 716 128 836 164
rect 400 104 414 128
rect 354 90 414 104
<< polycont >>
rect 524 572 556 604
rect 368 104 400 136
<< metal1 >>
rect 0 1300 1056 1388
rect 58 998 90 1300
rect 58 888 90 898
rect 416 1098 448 1300
rect 234 826 266 836
rect 234 604 266 726
rect 416 716 448 726
rect 592 1098 624 1108
rect 524 604 556 614
rect 234 572 524 604
rect 270 450 302 572
rect 524 562 556 572
rect 592 578 624 726
rect 768 1098 800 1300
rect 944 1098 976 1108
rect 768 716 800 726
rect 938 726 944 798
rect 976 726 982 798
rect 938 578 982 726
rect 592 546 982 578
rect 466 450 498 460
rect 270 340 302 350
rect 362 136 406 378
rect 362 126 368 136
rect 400 126 406 136
rect 368 94 400 104
rect 466 44 498 178
rect 662 450 694 546
rect 662 168 694 178
rect 858 450 890 460
rect 858 44 890 178
rect 0 -44 1056 44
<< labels >>
rlabel metal1 362 126 406 378 0 A
port 1 nsew signal input
rlabel metal1 938 546 982 798 0 Y
port 2 nsew signal output
rlabel metal1 0 1300 1056 1388 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 1056 44 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1056 1344
string generated_by cells/BUF_X3/BUF_X3.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_PSD 0 588 1056 1312
string MASKHINTS_THKOX -54 -54 1110 1398
<< end >>
