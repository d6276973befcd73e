magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797721284
<< checkpaint >>
rect -2104 -1412 2872 3448
rect -2000 -2044 2768 -1412
<< nwell >>
rect -104 588 872 1448
<< hvnmos >>
rect 126 264 246 464
rect 322 264 442 464
rect 518 264 638 464
<< hvpmos >>
rect 166 712 266 1112
rect 342 712 442 1112
rect 518 712 618 1112
<< hvndiff >>
rect 58 450 126 464
rect 58 350 72 450
rect 104 350 126 450
rect 58 264 126 350
rect 246 450 322 464
rect 246 278 268 450
rect 300 278 322 450
rect 246 264 322 278
rect 442 450 518 464
rect 442 278 464 450
rect 496 278 518 450
rect 442 264 518 278
rect 638 450 706 464
rect 638 278 660 450
rect 692 278 706 450
rect 638 264 706 278
<< hvpdiff >>
rect 98 826 166 1112
rect 98 726 112 826
rect 144 726 166 826
rect 98 712 166 726
rect 266 1098 342 1112
rect 266 726 288 1098
rect 320 726 342 1098
rect 266 712 342 726
rect 442 1098 518 1112
rect 442 726 464 1098
rect 496 726 518 1098
rect 442 712 518 726
rect 618 1098 686 1112
rect 618 726 640 1098
rect 672 726 686 1098
rect 618 712 686 726
<< hvndiffc >>
rect 72 350 104 450
rect 268 278 300 450
rect 464 278 496 450
rect 660 278 692 450
<< hvpdiffc >>
rect 112 726 144 826
rect 288 726 320 1098
rect 464 726 496 1098
rect 640 726 672 1098
<< poly >>
rect 166 1112 266 1148
rect 342 1112 442 1148
rect 518 1112 618 1148
rect 166 676 266 712
rect 342 698 442 712
rect 518 698 618 712
rect 342 676 618 698
rect 166 500 192 676
rect 342 672 544 676
rect 342 618 368 672
rect 325 604 385 618
rect 325 572 339 604
rect 371 572 385 604
rect 325 558 385 572
rect 342 504 368 558
rect 342 500 544 504
rect 126 464 246 500
rect 322 478 638 500
rect 322 464 442 478
rect 518 464 638 478
rect 126 236 246 264
rect 126 228 176 236
rect 162 204 176 228
rect 208 228 246 236
rect 322 228 442 264
rect 518 228 638 264
rect 208 204 222 228
rect 162 190 222 204
<< polycont >>
rect 339 572 371 604
rect 176 204 208 236
<< metal1 >>
rect 0 1300 768 1388
rect 288 1098 320 1300
rect 112 826 144 836
rect 112 604 144 726
rect 288 716 320 726
rect 464 1098 496 1108
rect 464 714 496 726
rect 640 1098 672 1300
rect 640 716 672 726
rect 339 604 371 614
rect 72 572 339 604
rect 72 450 104 572
rect 339 562 371 572
rect 458 462 502 714
rect 268 450 300 460
rect 72 340 104 350
rect 170 236 214 378
rect 170 204 176 236
rect 208 204 214 236
rect 170 126 214 204
rect 268 44 300 278
rect 464 450 496 462
rect 464 268 496 278
rect 660 450 692 460
rect 660 44 692 278
rect 0 -44 768 44
<< labels >>
rlabel metal1 170 126 214 378 0 A
port 1 nsew signal input
rlabel metal1 458 462 502 714 0 Y
port 2 nsew signal output
rlabel metal1 0 1300 768 1388 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 768 44 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 768 1344
string generated_by cells/BUF_X2/BUF_X2.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_PSD 0 588 768 1312
string MASKHINTS_THKOX -54 -54 822 1398
<< end >>
