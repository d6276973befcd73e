* BUF_X3 schematic, thick-oxide two-stage buffer with 1.5 times BUFBD_X2's widths
.subckt BUF_X3 A Y VDD VSS
XN1 inner A VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1
XP1 inner A VDD VDD sg13_hv_pmos w=3.0u l=0.5u ng=2
XMN Y inner VSS VSS sg13_hv_nmos w=3.0u l=0.6u ng=2
XMP Y inner VDD VDD sg13_hv_pmos w=6.0u l=0.5u ng=3
.ends BUF_X3
