magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -104 588 200 1449
<< metal1 >>
rect 0 1301 96 1389
rect 0 -44 96 44
<< labels >>
rlabel metal1 0 1301 96 1389 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 96 44 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 1345
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
<< end >>
