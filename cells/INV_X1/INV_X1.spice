* INV_X1 schematic, thick-oxide inverter
.subckt INV_X1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1
.ends INV_X1
