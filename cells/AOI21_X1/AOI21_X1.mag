magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797771510
<< checkpaint >>
rect -2104 -1412 2776 3448
rect -2000 -2044 2672 -1412
<< nwell >>
rect -104 588 776 1448
<< hvnmos >>
rect 90 154 210 464
rect 260 154 380 464
rect 462 154 582 354
<< hvpmos >>
rect 110 712 210 1232
rect 286 712 386 1232
rect 462 712 562 1232
<< hvndiff >>
rect 22 268 90 464
rect 22 168 36 268
rect 68 168 90 268
rect 22 154 90 168
rect 210 154 260 464
rect 380 420 448 464
rect 380 320 402 420
rect 434 354 448 420
rect 434 320 462 354
rect 380 154 462 320
rect 582 268 650 354
rect 582 168 604 268
rect 636 168 650 268
rect 582 154 650 168
<< hvpdiff >>
rect 42 848 110 1232
rect 42 748 56 848
rect 88 748 110 848
rect 42 712 110 748
rect 210 1218 286 1232
rect 210 1118 232 1218
rect 264 1118 286 1218
rect 210 712 286 1118
rect 386 848 462 1232
rect 386 748 408 848
rect 440 748 462 848
rect 386 712 462 748
rect 562 826 630 1232
rect 562 726 584 826
rect 616 726 630 826
rect 562 712 630 726
<< hvndiffc >>
rect 36 168 68 268
rect 402 320 434 420
rect 604 168 636 268
<< hvpdiffc >>
rect 56 748 88 848
rect 232 1118 264 1218
rect 408 748 440 848
rect 584 726 616 826
<< poly >>
rect 110 1232 210 1268
rect 286 1232 386 1268
rect 462 1232 562 1268
rect 110 676 210 712
rect 286 676 386 712
rect 66 524 210 676
rect 66 492 80 524
rect 112 492 210 524
rect 66 478 210 492
rect 258 524 386 676
rect 462 676 562 712
rect 462 538 582 676
rect 258 492 272 524
rect 304 500 386 524
rect 450 524 582 538
rect 304 492 380 500
rect 258 478 380 492
rect 450 492 464 524
rect 496 492 582 524
rect 450 478 582 492
rect 90 464 210 478
rect 260 464 380 478
rect 462 354 582 478
rect 90 118 210 154
rect 260 118 380 154
rect 462 118 582 154
<< polycont >>
rect 80 492 112 524
rect 272 492 304 524
rect 464 492 496 524
<< metal1 >>
rect 0 1300 672 1388
rect 232 1218 264 1300
rect 232 1108 264 1118
rect 56 848 88 858
rect 408 848 440 858
rect 88 748 408 770
rect 56 738 440 748
rect 584 826 616 836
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
rect 554 585 616 726
rect 402 424 434 430
rect 554 424 598 585
rect 402 420 598 424
rect 434 392 598 420
rect 554 391 598 392
rect 402 310 434 320
rect 36 268 68 278
rect 36 44 68 168
rect 604 268 636 278
rect 604 44 636 168
rect 0 -44 672 44
<< labels >>
rlabel metal1 74 475 118 701 0 A1
port 1 nsew signal input
rlabel metal1 266 475 310 701 0 A2
port 2 nsew signal input
rlabel metal1 458 475 502 701 0 B
port 3 nsew signal input
rlabel metal1 554 391 598 617 0 Y
port 4 nsew signal output
rlabel metal1 0 1300 672 1388 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 672 44 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 1344
string generated_by cells/AOI21_X1/AOI21_X1.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_PSD 0 588 672 1312
string MASKHINTS_THKOX -54 -54 726 1398
<< end >>
