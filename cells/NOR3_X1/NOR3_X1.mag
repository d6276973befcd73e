magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797832395
<< checkpaint >>
rect -2104 -1412 2872 3448
rect -2000 -2044 2768 -1412
<< nwell >>
rect -104 588 872 1448
<< hvnmos >>
rect 90 264 210 464
rect 286 264 406 464
rect 482 264 602 464
<< hvpmos >>
rect 146 712 246 1232
rect 296 712 396 1232
rect 446 712 546 1232
<< hvndiff >>
rect 22 378 90 464
rect 22 278 36 378
rect 68 278 90 378
rect 22 264 90 278
rect 210 450 286 464
rect 210 350 232 450
rect 264 350 286 450
rect 210 264 286 350
rect 406 310 482 464
rect 406 278 428 310
rect 460 278 482 310
rect 406 264 482 278
rect 602 450 670 464
rect 602 350 624 450
rect 656 350 670 450
rect 602 264 670 350
<< hvpdiff >>
rect 78 1218 146 1232
rect 78 1118 92 1218
rect 124 1118 146 1218
rect 78 712 146 1118
rect 246 712 296 1232
rect 396 712 446 1232
rect 546 826 614 1232
rect 546 726 568 826
rect 600 726 614 826
rect 546 712 614 726
<< hvndiffc >>
rect 36 278 68 378
rect 232 350 264 450
rect 428 278 460 310
rect 624 350 656 450
<< hvpdiffc >>
rect 92 1118 124 1218
rect 568 726 600 826
<< poly >>
rect 146 1232 246 1268
rect 296 1232 396 1268
rect 446 1232 546 1268
rect 146 676 246 712
rect 296 676 396 712
rect 446 676 546 712
rect 66 524 246 676
rect 66 492 80 524
rect 112 500 246 524
rect 286 524 406 676
rect 112 492 210 500
rect 66 478 210 492
rect 90 464 210 478
rect 286 492 344 524
rect 376 492 406 524
rect 446 524 602 676
rect 446 500 464 524
rect 286 464 406 492
rect 450 492 464 500
rect 496 492 602 524
rect 450 478 602 492
rect 482 464 602 478
rect 90 228 210 264
rect 286 228 406 264
rect 482 228 602 264
<< polycont >>
rect 80 492 112 524
rect 344 492 376 524
rect 464 492 496 524
<< metal1 >>
rect 0 1300 768 1388
rect 92 1218 124 1300
rect 92 1108 124 1118
rect 568 826 600 836
rect 74 524 118 701
rect 362 534 406 701
rect 74 492 80 524
rect 112 492 118 524
rect 74 475 118 492
rect 344 524 406 534
rect 376 492 406 524
rect 344 482 406 492
rect 362 475 406 482
rect 458 524 502 701
rect 568 585 694 726
rect 458 492 464 524
rect 496 492 502 524
rect 458 475 502 492
rect 650 460 694 585
rect 232 450 264 460
rect 36 378 68 388
rect 624 450 694 460
rect 264 392 624 424
rect 232 340 264 350
rect 656 391 694 450
rect 624 340 656 350
rect 36 44 68 278
rect 428 310 460 320
rect 428 44 460 278
rect 0 -44 768 44
<< labels >>
rlabel metal1 74 475 118 701 0 A
port 1 nsew signal input
rlabel metal1 362 475 406 701 0 B
port 2 nsew signal input
rlabel metal1 458 475 502 701 0 C
port 3 nsew signal input
rlabel metal1 650 391 694 617 0 Y
port 4 nsew signal output
rlabel metal1 0 1300 768 1388 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 768 44 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 768 1344
string generated_by cells/NOR3_X1/NOR3_X1.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_PSD 0 588 768 1312
string MASKHINTS_THKOX -54 -54 822 1398
<< end >>
