* TIELO schematic, thick-oxide tie-low cell
*   MP, diode-connected, holds the tie node high, and MN drives Y to VSS.
.subckt TIELO Y VDD VSS
XMN Y tie VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XMP tie tie VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1
.ends TIELO
