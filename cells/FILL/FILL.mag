magic
tech ihp-sg13g2
timestamp 1797720558
<< checkpaint >>
rect -1052 -706 1100 1724
rect -1000 -1022 1048 -706
<< nwell >>
rect -52 294 100 724
<< metal1 >>
rect 0 650 48 694
rect 0 -22 48 22
<< labels >>
rlabel metal1 0 650 48 694 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -22 48 22 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 48 672
string generated_by cells/FILL/FILL.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_PSD 0 294 48 656
string MASKHINTS_THKOX -27 -27 75 699
<< end >>
