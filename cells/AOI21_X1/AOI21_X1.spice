* AOI21_X1 schematic, thick-oxide AND-OR-invert, Y = !((A1 & A2) | B)
.subckt AOI21_X1 A1 A2 B Y VDD VSS
XMNA1 stack A1 VSS VSS sg13_hv_nmos w=1.55u l=0.6u ng=1
XMNA2 Y A2 stack VSS sg13_hv_nmos w=1.55u l=0.6u ng=1
XMNB Y B VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XMPA1 inner A1 VDD VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
XMPA2 inner A2 VDD VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
XMPB Y B inner VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
.ends AOI21_X1
