* Case A: INV_X1 with a grounded-gate thin-oxide NMOS on A

.SUBCKT CASE_A A Y VDD VSS
MN1 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
MP1 Y A VDD well sg13_hv_pmos w=2u l=0.5u ng=1 m=1
MN2 A VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ENDS
