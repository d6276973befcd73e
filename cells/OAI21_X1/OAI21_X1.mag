magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797836917
<< checkpaint >>
rect -2104 -1412 2872 3448
rect -2000 -2044 2768 -1412
<< nwell >>
rect -104 588 872 1448
<< hvnmos >>
rect 90 154 210 464
rect 286 154 406 464
rect 482 154 602 464
<< hvpmos >>
rect 130 712 230 1232
rect 280 712 380 1232
rect 456 712 556 1232
<< hvndiff >>
rect 22 428 90 464
rect 22 328 36 428
rect 68 328 90 428
rect 22 154 90 328
rect 210 268 286 464
rect 210 168 232 268
rect 264 168 286 268
rect 210 154 286 168
rect 406 428 482 464
rect 406 328 428 428
rect 460 328 482 428
rect 406 154 482 328
rect 602 420 670 464
rect 602 320 624 420
rect 656 320 670 420
rect 602 154 670 320
<< hvpdiff >>
rect 62 1218 130 1232
rect 62 1118 76 1218
rect 108 1118 130 1218
rect 62 712 130 1118
rect 230 712 280 1232
rect 380 856 456 1232
rect 380 756 402 856
rect 434 756 456 856
rect 380 712 456 756
rect 556 1218 624 1232
rect 556 1118 578 1218
rect 610 1118 624 1218
rect 556 712 624 1118
<< hvndiffc >>
rect 36 328 68 428
rect 232 168 264 268
rect 428 328 460 428
rect 624 320 656 420
<< hvpdiffc >>
rect 76 1118 108 1218
rect 402 756 434 856
rect 578 1118 610 1218
<< poly >>
rect 130 1232 230 1268
rect 280 1232 380 1268
rect 456 1232 556 1268
rect 130 676 230 712
rect 66 524 230 676
rect 66 492 80 524
rect 112 500 230 524
rect 280 676 380 712
rect 456 676 556 712
rect 280 524 414 676
rect 280 500 368 524
rect 112 492 210 500
rect 66 478 210 492
rect 90 464 210 478
rect 286 492 368 500
rect 400 492 414 524
rect 456 524 606 676
rect 456 500 560 524
rect 286 478 414 492
rect 482 492 560 500
rect 592 492 606 524
rect 482 478 606 492
rect 286 464 406 478
rect 482 464 602 478
rect 90 118 210 154
rect 286 118 406 154
rect 482 118 602 154
<< polycont >>
rect 80 492 112 524
rect 368 492 400 524
rect 560 492 592 524
<< metal1 >>
rect 0 1300 768 1388
rect 76 1218 108 1300
rect 76 1108 108 1118
rect 578 1218 610 1300
rect 578 1108 610 1118
rect 402 856 434 866
rect 434 756 694 770
rect 402 738 694 756
rect 74 524 118 701
rect 74 492 80 524
rect 112 492 118 524
rect 74 475 118 492
rect 362 524 406 701
rect 362 492 368 524
rect 400 492 406 524
rect 362 475 406 492
rect 554 524 598 701
rect 554 492 560 524
rect 592 492 598 524
rect 554 475 598 492
rect 36 428 460 438
rect 650 430 694 738
rect 68 406 428 428
rect 36 318 68 328
rect 428 318 460 328
rect 624 420 694 430
rect 656 391 694 420
rect 624 310 656 320
rect 232 268 264 278
rect 232 44 264 168
rect 0 -44 768 44
<< labels >>
rlabel metal1 74 475 118 701 0 A1
port 1 nsew signal input
rlabel metal1 362 475 406 701 0 A2
port 2 nsew signal input
rlabel metal1 554 475 598 701 0 B
port 3 nsew signal input
rlabel metal1 650 391 694 617 0 Y
port 4 nsew signal output
rlabel metal1 0 1300 768 1388 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 768 44 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 768 1344
string generated_by cells/OAI21_X1/OAI21_X1.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_PSD 0 588 768 1312
string MASKHINTS_THKOX -54 -54 822 1398
<< end >>
