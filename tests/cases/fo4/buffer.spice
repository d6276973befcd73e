* BUF netlist, two thick-oxide inverters in series, so a chain of them does not invert
.subckt BUF A Y VDD VSS
X0 mid A VSS VSS sg13_hv_nmos w=1u l=0.6u
X1 mid A VDD VDD sg13_hv_pmos w=2u l=0.5u
X2 Y mid VSS VSS sg13_hv_nmos w=1u l=0.6u
X3 Y mid VDD VDD sg13_hv_pmos w=2u l=0.5u
Cw0 mid VSS 1f
.ends BUF
