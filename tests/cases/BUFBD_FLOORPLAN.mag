magic
tech ihp-sg13g2
timestamp 1797720559
<< checkpaint >>
rect -1052 -706 2060 1724
rect -1000 -1022 2008 -706
<< nwell >>
rect -52 594 1060 724
rect -52 294 192 594
rect 372 90 757 414
rect 937 294 1060 594
<< hvnmos >>
rect 65 33 125 133
rect 163 33 223 133
<< hvpmos >>
rect 46 356 96 556
rect 523 152 573 352
rect 611 152 661 352
<< hvndiff >>
rect 31 126 65 133
rect 31 45 38 126
rect 54 45 65 126
rect 31 33 65 45
rect 125 126 163 133
rect 125 45 136 126
rect 152 45 163 126
rect 125 33 163 45
rect 223 126 257 133
rect 223 45 234 126
rect 250 45 257 126
rect 223 33 257 45
<< hvpdiff >>
rect 12 549 46 556
rect 12 363 19 549
rect 35 363 46 549
rect 12 356 46 363
rect 96 549 130 556
rect 96 363 107 549
rect 123 363 130 549
rect 96 356 130 363
rect 489 345 523 352
rect 489 159 496 345
rect 512 159 523 345
rect 489 152 523 159
rect 573 345 611 352
rect 573 159 584 345
rect 600 159 611 345
rect 573 152 611 159
rect 661 345 695 352
rect 661 159 672 345
rect 688 159 695 345
rect 661 152 695 159
<< hvndiffc >>
rect 38 45 54 126
rect 136 45 152 126
rect 234 45 250 126
<< hvpdiffc >>
rect 19 363 35 549
rect 107 363 123 549
rect 496 159 512 345
rect 584 159 600 345
rect 672 159 688 345
<< hvpsubdiff >>
rect 278 225 308 232
rect 278 40 285 225
rect 301 40 308 225
rect 278 33 308 40
<< hvnsubdiff >>
rect 30 622 90 629
rect 30 606 37 622
rect 83 606 90 622
rect 30 599 90 606
rect 434 345 464 352
rect 434 159 441 345
rect 457 159 464 345
rect 434 152 464 159
<< hvpsubdiffcont >>
rect 285 40 301 225
<< hvnsubdiffcont >>
rect 37 606 83 622
rect 441 159 457 345
<< poly >>
rect 46 556 96 574
rect 46 338 96 356
rect 523 352 573 370
rect 611 352 661 370
rect 65 133 125 151
rect 163 133 223 151
rect 523 134 573 152
rect 611 134 661 152
rect 65 15 125 33
rect 163 15 223 33
<< metal1 >>
rect 0 650 1008 694
rect 37 622 83 650
rect 37 601 83 606
rect 19 549 35 554
rect 19 358 35 363
rect 107 549 123 554
rect 123 430 464 450
rect 107 358 123 363
rect 441 345 457 430
rect 285 225 301 230
rect 38 126 54 131
rect 38 22 54 45
rect 136 126 152 131
rect 136 40 152 45
rect 234 126 250 131
rect 234 22 250 45
rect 441 154 457 159
rect 496 345 512 650
rect 496 154 512 159
rect 584 345 600 350
rect 584 154 600 159
rect 672 345 688 650
rect 672 154 688 159
rect 285 22 301 40
rect 0 -22 1008 22
<< labels >>
rlabel metal1 0 650 1008 694 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -22 1008 22 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1008 672
string generated_by tests/cases/BUFBD_FLOORPLAN.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_PSD 0 294 192 596 948 294 1008 656
string MASKHINTS_THKOX -27 -27 1035 699
<< end >>
