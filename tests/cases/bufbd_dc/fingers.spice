* BUFBD_X2 with MP written as two fingers, the second with drain and source the other way round
.subckt BUFBD_X2 A Y VDD VSS
XN1 inner A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XP1 inner A VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1
XMN Y inner VSS VSS sg13_hv_nmos w=2.0u l=0.6u ng=2
XMP1 Y inner VDD island sg13_hv_pmos w=2.0u l=0.5u ng=1
XMP2 VDD inner Y island sg13_hv_pmos w=2.0u l=0.5u ng=1
XTP Y inner island VDD sg13_hv_pmos w=2.0u l=0.5u ng=1
.ends BUFBD_X2
