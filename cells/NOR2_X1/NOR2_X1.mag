magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797832366
<< checkpaint >>
rect -2104 -1412 2680 3448
rect -2000 -2044 2576 -1412
<< nwell >>
rect -104 588 680 1448
<< hvnmos >>
rect 90 264 210 464
rect 286 264 406 464
<< hvpmos >>
rect 110 712 210 1232
rect 260 712 360 1232
<< hvndiff >>
rect 22 378 90 464
rect 22 278 36 378
rect 68 278 90 378
rect 22 264 90 278
rect 210 420 286 464
rect 210 320 232 420
rect 264 320 286 420
rect 210 264 286 320
rect 406 310 474 464
rect 406 278 428 310
rect 460 278 474 310
rect 406 264 474 278
<< hvpdiff >>
rect 42 1218 110 1232
rect 42 1118 56 1218
rect 88 1118 110 1218
rect 42 712 110 1118
rect 210 712 260 1232
rect 360 826 428 1232
rect 360 726 382 826
rect 414 726 428 826
rect 360 712 428 726
<< hvndiffc >>
rect 36 278 68 378
rect 232 320 264 420
rect 428 278 460 310
<< hvpdiffc >>
rect 56 1118 88 1218
rect 382 726 414 826
<< poly >>
rect 110 1232 210 1268
rect 260 1232 360 1268
rect 110 676 210 712
rect 260 676 360 712
rect 66 524 210 676
rect 66 492 80 524
rect 112 492 210 524
rect 66 478 210 492
rect 258 524 406 676
rect 258 492 272 524
rect 304 492 406 524
rect 258 478 406 492
rect 90 464 210 478
rect 286 464 406 478
rect 90 228 210 264
rect 286 228 406 264
<< polycont >>
rect 80 492 112 524
rect 272 492 304 524
<< metal1 >>
rect 0 1300 576 1388
rect 56 1218 88 1300
rect 56 1108 88 1118
rect 382 826 414 836
rect 74 524 118 701
rect 74 492 80 524
rect 112 492 118 524
rect 74 475 118 492
rect 266 524 310 701
rect 382 585 502 726
rect 266 492 272 524
rect 304 492 310 524
rect 266 475 310 492
rect 232 424 264 430
rect 458 424 502 585
rect 232 420 502 424
rect 36 378 68 388
rect 264 392 502 420
rect 458 391 502 392
rect 232 310 264 320
rect 428 310 460 320
rect 36 44 68 278
rect 428 44 460 278
rect 0 -44 576 44
<< labels >>
rlabel metal1 74 475 118 701 0 A
port 1 nsew signal input
rlabel metal1 266 475 310 701 0 B
port 2 nsew signal input
rlabel metal1 458 391 502 617 0 Y
port 3 nsew signal output
rlabel metal1 0 1300 576 1388 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 576 44 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 576 1344
string generated_by cells/NOR2_X1/NOR2_X1.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_PSD 0 588 576 1312
string MASKHINTS_THKOX -54 -54 630 1398
<< end >>
