# FLANK HBT headroom limit

# The HBT headroom deck reads this value through decks/flank.tcl. Each line is
#   set limit(NAME) VALUE ;# reason
set limit(vce) 1.4 ;# V, the minimum NPN13G2_BVCEO, collector to emitter with the base open (SG13G2 Process Specification, section 3.1)
