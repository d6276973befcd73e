* NAND4_X1 schematic, thick-oxide four-input NAND
.subckt NAND4_X1 A B C D Y VDD VSS
XMNA stack1 A VSS VSS sg13_hv_nmos w=1.99u l=0.6u ng=1
XMNB stack2 B stack1 VSS sg13_hv_nmos w=1.99u l=0.6u ng=1
XMNC stack3 C stack2 VSS sg13_hv_nmos w=1.99u l=0.6u ng=1
XMND Y D stack3 VSS sg13_hv_nmos w=1.99u l=0.6u ng=1
XMPA Y A VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1
XMPB Y B VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1
XMPC Y C VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1
XMPD Y D VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1
.ends NAND4_X1
