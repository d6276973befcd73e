# NAND4_X1 layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start NAND4_X1 9]
flank::frame
set height $template(height)
set site $template(site_width)
set enclosure 0.07

# Size the devices within nine sites
#   Four NMOS pull Y down in series and are as wide as vss_margin allows,
#   because a second finger does not fit. Each PMOS pulls Y up alone, so each
#   has INV_X1's 2.00 um.
set nmos_width [flank::widest_nmos]
lassign [flank::against_line $nmos_width 2.00] nmos_bottom nmos_top pmos_bottom pmos_top

# Contact the rail ends of the sources, the NMOS Y strip near the gap and the PMOS Y strips at the link
#   The stack's inner nodes have no contact. The two PMOS Y strips meet in a
#   link under the cuts of the VDD strip between them.
set link_low [expr {$pmos_bottom + 0.13}]
set link [list [expr {$link_low + 0.05}] [expr {$link_low + 0.05 + 0.50}]]
set nmos_spans [dict create 0 [flank::cuts $nmos_bottom 1 2] 1 none 2 none 3 none 4 [flank::cuts $nmos_top -1 2]]
set pmos_spans [dict create 0 [flank::cuts $pmos_top -1 2] 1 $link 2 [flank::cuts $pmos_top -1 2] 3 $link \
    4 [flank::cuts $pmos_top -1 2]]

# Draw MNA to MND from VSS to Y, then MPA to MPD beside their shared strips
#   Strips from the left are VSS, three inner nodes and Y below, and VDD, Y,
#   VDD, Y and VDD above. Both rows start on the side margin, so each PMOS
#   gate lies within its NMOS gate's span.
set x0 $template(side_margin)
lassign [flank::mos_chain n $x0 $nmos_bottom $template(nmos_length) [lrepeat 4 $nmos_width] $nmos_spans] ngates nstrips
lassign [flank::mos_chain p $x0 $pmos_bottom $template(pmos_length) [lrepeat 4 2.00] $pmos_spans] pgates pstrips

# Tie the sources to the rails
flank::strap [lindex $nstrips 0] 0 [expr {$nmos_bottom + $enclosure}]
foreach index {0 2 4} {
    flank::strap [lindex $pstrips $index] [expr {$pmos_top - $enclosure}] $height
}

# Join each input's gates with a column across the gap
set low [expr {$nmos_top + 0.18}]
set high [expr {$pmos_bottom - 0.18}]
foreach index {0 1 2 3} edge {1 3 5 7} {
    set left [expr {min([lindex $ngates $index 0], [lindex $pgates $index 0], $edge * $site - 0.15)}]
    set right [expr {max([lindex $ngates $index 1], [lindex $pgates $index 1], $edge * $site + 0.15)}]
    flank::rect poly $left $low $right $high
}

# Contact each input beside the NMOS end caps, under its pin
set contact_y [expr {$nmos_top + 0.14 + 0.08}]
foreach name {A B C D} index {1 2 3 4} edge {1 3 5 7} {
    flank::polycontact [expr {$edge * $site}] $contact_y
    flank::track_pin $name $index input $edge 7
}

# Join the NMOS Y strip, the Y pin on the eighth site edge and the PMOS link
#   The link runs on to the pin above the D pin, and the NMOS strip's Metal1
#   reaches up into the pin.
lassign [flank::track_pin Y 5 output 8 7] y_low y_high
flank::rect m1 [lindex $pstrips 1] $link_low [expr {8 * $site + 0.11}] [expr {$link_low + 0.16}]
flank::rect m1 [expr {8 * $site - 0.11}] [expr {$y_high - 0.16}] [expr {8 * $site + 0.11}] [expr {$link_low + 0.16}]
flank::strap [lindex $nstrips 4] [expr {$nmos_top - $enclosure}] [expr {$y_low + 0.16}]
flank::rails 6 7

property generated_by "cells/NAND4_X1/NAND4_X1.tcl"
flank::finish NAND4_X1 [file join $here NAND4_X1]
