* INV_X1 netlist with two wiring capacitors of 1 fF and 0.25 fF, 1.25 fF in all
.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u
X1 Y A VDD VDD sg13_hv_pmos w=2u l=0.5u
Cw0 A VSS 1f
Cw1 A Y 2.5e-16
.ends INV_X1
