* TAP schematic, well and substrate ties only
.subckt TAP VDD VSS
.ends TAP
