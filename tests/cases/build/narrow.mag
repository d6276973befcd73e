magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -52 294 101 724
<< metal1 >>
rect 0 650 48 694
rect 0 -22 48 22
<< labels >>
rlabel metal1 0 650 49 694 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -22 49 22 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 0 672
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
<< end >>
