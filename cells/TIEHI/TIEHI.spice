* TIEHI schematic, thick-oxide tie-high cell
*   MN, diode-connected, holds the tie node low, and MP drives Y from VDD.
.subckt TIEHI Y VDD VSS
XMN tie tie VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XMP Y tie VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1
.ends TIEHI
