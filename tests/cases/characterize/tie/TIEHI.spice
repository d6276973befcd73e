* TIEHI netlist written by hand in the form of signoff extract
* The diode-connected MN holds net1 low, so MP pulls Y to VDD.
.subckt TIEHI Y VDD VSS
XMN net1 net1 VSS VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.6u ng=1 pre_layout=0
XMP Y net1 VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u ng=1 pre_layout=0
Cw0 net1 VSS 2.1e-16
Cw1 net1 VDD 1.4e-16
Cw2 VDD Y 5.2e-17
Cw3 VSS Y 1.1e-16
Cw4 VDD VSS 1.6e-16
.ends TIEHI
