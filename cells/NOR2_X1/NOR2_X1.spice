* NOR2_X1 schematic, thick-oxide two-input NOR
.subckt NOR2_X1 A B Y VDD VSS
XMNA Y A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XMNB Y B VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XMPA inner A VDD VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
XMPB Y B inner VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
.ends NOR2_X1
