* FILL schematic, rails and wells only
.subckt FILL VDD VSS
.ends FILL
