* INV_X1 netlist whose capacitor line has lost its value
.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u
X1 Y A VDD VDD sg13_hv_pmos w=2u l=0.5u
Cw0 A VSS
.ends INV_X1
