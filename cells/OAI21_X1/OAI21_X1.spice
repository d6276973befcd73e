* OAI21_X1 schematic, thick-oxide OR-AND-invert, Y = !((A1 | A2) & B)
.subckt OAI21_X1 A1 A2 B Y VDD VSS
XMNA1 node A1 VSS VSS sg13_hv_nmos w=1.55u l=0.6u ng=1
XMNA2 node A2 VSS VSS sg13_hv_nmos w=1.55u l=0.6u ng=1
XMNB Y B node VSS sg13_hv_nmos w=1.55u l=0.6u ng=1
XMPA1 inner A1 VDD VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
XMPA2 Y A2 inner VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
XMPB Y B VDD VDD sg13_hv_pmos w=2.6u l=0.5u ng=1
.ends OAI21_X1
