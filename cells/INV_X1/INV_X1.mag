magic
tech ihp-sg13g2
timestamp 1797720556
<< checkpaint >>
rect -1052 -706 1244 1724
rect -1000 -1022 1192 -706
<< nwell >>
rect -52 294 244 724
<< hvnmos >>
rect 65 33 125 133
<< hvpmos >>
rect 75 416 125 616
<< hvndiff >>
rect 31 126 65 133
rect 31 45 38 126
rect 54 45 65 126
rect 31 33 65 45
rect 125 126 159 133
rect 125 45 136 126
rect 152 45 159 126
rect 125 33 159 45
<< hvpdiff >>
rect 41 609 75 616
rect 41 423 48 609
rect 64 423 75 609
rect 41 416 75 423
rect 125 609 159 616
rect 125 423 136 609
rect 152 423 159 609
rect 125 416 159 423
<< hvndiffc >>
rect 38 45 54 126
rect 136 45 152 126
<< hvpdiffc >>
rect 48 423 64 609
rect 136 423 152 609
<< poly >>
rect 75 616 125 634
rect 75 260 125 416
rect 75 244 88 260
rect 104 244 125 260
rect 75 151 125 244
rect 65 133 125 151
rect 65 15 125 33
<< polycont >>
rect 88 244 104 260
<< metal1 >>
rect 0 650 192 694
rect 48 609 64 650
rect 48 418 64 423
rect 133 609 155 632
rect 133 423 136 609
rect 152 423 155 609
rect 85 260 107 336
rect 85 244 88 260
rect 104 244 107 260
rect 85 168 107 244
rect 38 126 54 131
rect 38 22 54 45
rect 133 126 155 423
rect 133 45 136 126
rect 152 45 155 126
rect 133 40 155 45
rect 0 -22 192 22
<< labels >>
rlabel metal1 85 168 107 336 0 A
port 1 nsew signal input
rlabel metal1 133 40 155 632 0 Y
port 2 nsew signal output
rlabel metal1 0 650 192 694 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -22 192 22 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 672
string generated_by cells/INV_X1/INV_X1.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_PSD 0 294 192 656
string MASKHINTS_THKOX -27 -27 219 699
<< end >>
