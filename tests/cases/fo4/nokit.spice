* INV_X1 netlist with device models that no kit holds, so ngspice stops
.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS nokit_nmos w=1u l=0.6u
X1 Y A VDD VDD nokit_pmos w=2u l=0.5u
Cw0 A VSS 1f
.ends INV_X1
