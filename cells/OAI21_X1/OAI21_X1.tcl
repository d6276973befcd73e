# OAI21_X1 layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start OAI21_X1 8]
flank::frame
set height $template(height)
set site $template(site_width)
set enclosure 0.07
set endcap 0.18
set pad 0.15

# Size the devices within eight sites
#   MNB and either of MNA1 and MNA2 pull Y down in series, so all three have
#   NAND2_X1's 1.55 um. MPA1 and MPA2 in series pull Y up and are as wide as
#   vdd_margin allows, as is MPB. Three contacted NMOS strips around the
#   shared node need 3.24 um of Activ, more than seven sites leave.
set nmos_width 1.55
set pmos_width [flank::widest_pmos]
lassign [flank::against_line $nmos_width $pmos_width] nmos_bottom nmos_top pmos_bottom pmos_top

# Contact the sources at the rail ends, the shared NMOS node at the link and the Y strips off the pins
#   The two strips of the node between MNA1, MNA2 and MNB meet in a link over
#   the cuts of the VSS strip between them. The NMOS Y strip's cuts stop M1.b
#   below the B pin, and the PMOS Y strip's start M1.b above the A2 pin.
set link_high [expr {$nmos_top - 0.13}]
set link [list [expr {$link_high - 0.05 - 0.50}] [expr {$link_high - 0.05}]]
set nmos_spans [dict create 0 $link 1 [flank::cuts $nmos_bottom 1 2] 2 $link \
    3 [flank::cuts [expr {$nmos_top - 0.15}] -1 2]]
set pmos_spans [dict create 0 [flank::cuts $pmos_top -1 2] 1 none \
    2 [flank::cuts [expr {$pmos_bottom + 0.15}] 1 2] 3 [flank::cuts $pmos_top -1 2]]

# Draw MNA1, MNA2 and MNB, then MPA1, MPA2 and MPB, in the same order
#   Strips from the left are node, VSS, node and Y below, and VDD, inner, Y
#   and VDD above. The PMOS row starts 0.20 um right of the NMOS row, so that
#   each column covers both of its gates and keeps Gat.b from the next.
set nmos_x $template(side_margin)
set pmos_x 0.31
lassign [flank::mos_chain n $nmos_x $nmos_bottom $template(nmos_length) [lrepeat 3 $nmos_width] $nmos_spans] ngates nstrips
lassign [flank::mos_chain p $pmos_x $pmos_bottom $template(pmos_length) [lrepeat 3 $pmos_width] $pmos_spans] pgates pstrips

# Tie the sources to the rails
flank::strap [lindex $nstrips 1] 0 [expr {$nmos_bottom + $enclosure}]
foreach index {0 3} {
    flank::strap [lindex $pstrips $index] [expr {$pmos_top - $enclosure}] $height
}

# Link the two strips of the shared NMOS node over the VSS strip's cuts
flank::rect m1 [lindex $nstrips 0] [expr {$link_high - 0.16}] [expr {[lindex $nstrips 2] + 0.16}] $link_high

# Join each input's gates with a column across the gap
set low [expr {$nmos_top + $endcap}]
set high [expr {$pmos_bottom - $endcap}]
foreach index {0 1 2} edge {1 4 6} {
    set left [expr {min([lindex $ngates $index 0], [lindex $pgates $index 0], $edge * $site - $pad)}]
    set right [expr {max([lindex $ngates $index 1], [lindex $pgates $index 1], $edge * $site + $pad)}]
    flank::rect poly $left $low $right $high
}

# Contact each input beside the NMOS end caps, under its pin
set contact_y [expr {$nmos_top + 0.14 + 0.08}]
foreach name {A1 A2 B} index {1 2 3} edge {1 4 6} {
    flank::polycontact [expr {$edge * $site}] $contact_y
    flank::track_pin $name $index input $edge 7
}

# Join the NMOS and PMOS Y strips through the Y pin on the seventh site edge
#   A bar joins the NMOS strip to the pin below the B pin, and a bar over the
#   input pins runs from the PMOS strip across MPB's column down to the pin.
set ndrain [lindex $nstrips 3]
set pdrain [lindex $pstrips 2]
lassign [flank::track_pin Y 4 output 7 6] y_low y_high
flank::rect m1 $ndrain [flank::grid [expr {$y_low + 0.005}]] [expr {7 * $site + 0.11}] [flank::grid [expr {$y_low + 0.165}]]
set bar_low [expr {$pmos_bottom + 0.13}]
flank::rect m1 $pdrain $bar_low [expr {7 * $site + 0.11}] [expr {$bar_low + 0.16}]
flank::rect m1 [expr {7 * $site - 0.11}] [expr {$y_high - 0.16}] [expr {7 * $site + 0.11}] [expr {$bar_low + 0.16}]
flank::rails 5 6

property generated_by "cells/OAI21_X1/OAI21_X1.tcl"
flank::finish OAI21_X1 [file join $here OAI21_X1]
