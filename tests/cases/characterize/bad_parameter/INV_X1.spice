* INV_X1 netlist with a transistor parameter that has no value
.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=
X1 Y A VDD VDD sg13_hv_pmos w=2u l=0.5u
.ends INV_X1
