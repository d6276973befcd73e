* NAND2_X1 schematic, thick-oxide two-input NAND
.subckt NAND2_X1 A B Y VDD VSS
XMNA stack A VSS VSS sg13_hv_nmos w=1.55u l=0.6u ng=1
XMNB Y B stack VSS sg13_hv_nmos w=1.55u l=0.6u ng=1
XMPA Y A VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1
XMPB Y B VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1
.ends NAND2_X1
