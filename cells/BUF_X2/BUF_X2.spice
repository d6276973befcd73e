* BUF_X2 schematic, thick-oxide two-stage buffer with BUFBD_X2's widths
.subckt BUF_X2 A Y VDD VSS
XN1 inner A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XP1 inner A VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1
XMN Y inner VSS VSS sg13_hv_nmos w=2.0u l=0.6u ng=2
XMP Y inner VDD VDD sg13_hv_pmos w=4.0u l=0.5u ng=2
.ends BUF_X2
