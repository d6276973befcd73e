* TIEHI netlist with an input port that no function names, which the characteriser refuses
.subckt TIEHI A Y VDD VSS
XMN net1 net1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMP Y net1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
Cw0 A VSS 1.2e-16
.ends TIEHI
