* BUFBD_X2 schematic, thick-oxide buffer with a body-driven pull-up
*   MP sits in an NWell island of its own. TP links the island to Y while
*   the first stage holds inner low, so MP's source-island junction helps
*   charge the load.
.subckt BUFBD_X2 A Y VDD VSS
XN1 inner A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XP1 inner A VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1
XMN Y inner VSS VSS sg13_hv_nmos w=2.0u l=0.6u ng=2
XMP Y inner VDD island sg13_hv_pmos w=4.0u l=0.5u ng=4
XTP Y inner island VDD sg13_hv_pmos w=2.0u l=0.5u ng=1
.ends BUFBD_X2
