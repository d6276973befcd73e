* TIELO netlist written by hand in the form of signoff extract
* The diode-connected MP holds net1 high, so MN pulls Y to VSS.
.subckt TIELO Y VDD VSS
XMP net1 net1 VDD VDD sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u ng=1 pre_layout=0
XMN Y net1 VSS VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.6u ng=1 pre_layout=0
Cw0 net1 VSS 1.9e-16
Cw1 net1 VDD 1.6e-16
Cw2 VDD Y 4.8e-17
Cw3 VSS Y 1.0e-16
Cw4 VDD VSS 1.6e-16
.ends TIELO
