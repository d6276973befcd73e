* AOI22_X1 schematic, thick-oxide AND-OR-invert, Y = !((A1 & A2) | (B1 & B2))
.subckt AOI22_X1 A1 A2 B1 B2 Y VDD VSS
XMNA1 stacka A1 VSS VSS sg13_hv_nmos w=1.55u l=0.6u ng=1
XMNA2 Y A2 stacka VSS sg13_hv_nmos w=1.55u l=0.6u ng=1
XMNB1 stackb B1 Y VSS sg13_hv_nmos w=1.55u l=0.6u ng=1
XMNB2 VSS B2 stackb VSS sg13_hv_nmos w=1.55u l=0.6u ng=1
XMPA1 middle A1 VDD VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
XMPA2 middle A2 VDD VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
XMPB1 Y B1 middle VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
XMPB2 Y B2 middle VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
.ends AOI22_X1
