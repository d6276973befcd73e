* INV_X1 netlist whose Y net is split in two pieces by a wire resistor
.subckt INV_X1 A Y VDD VSS
X0 Y__1 A VSS VSS sg13_hv_nmos w=1u l=0.6u
X1 Y A VDD VDD sg13_hv_pmos w=2u l=0.5u
Rw0 Y Y__1 12.5
Cw0 A VSS 1f
.ends INV_X1
