magic
tech ihp-sg13g2
timestamp 1797720558
<< checkpaint >>
rect -1052 -706 1148 1724
rect -1000 -1022 1096 -706
<< nwell >>
rect -52 294 148 724
<< hvpsubdiff >>
rect 19 47 77 54
rect 19 26 26 47
rect 70 26 77 47
rect 19 19 77 26
<< hvnsubdiff >>
rect 19 653 77 660
rect 19 632 26 653
rect 70 632 77 653
rect 19 625 77 632
<< hvpsubdiffcont >>
rect 26 26 70 47
<< hvnsubdiffcont >>
rect 26 632 70 653
<< metal1 >>
rect 0 653 96 694
rect 0 650 26 653
rect 70 650 96 653
rect 26 627 70 632
rect 26 47 70 52
rect 26 22 70 26
rect 0 -22 96 22
<< labels >>
rlabel metal1 0 650 96 694 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -22 96 22 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 672
string generated_by cells/TAP/TAP.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_PSD 0 294 96 622
string MASKHINTS_THKOX -27 -27 123 699
<< end >>
