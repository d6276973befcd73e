* NOR3_X1 schematic, thick-oxide three-input NOR
.subckt NOR3_X1 A B C Y VDD VSS
XMNA Y A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XMNB Y B VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XMNC Y C VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XMPA inner1 A VDD VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
XMPB inner2 B inner1 VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
XMPC Y C inner2 VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
.ends NOR3_X1
