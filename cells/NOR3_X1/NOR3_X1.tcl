# NOR3_X1 layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start NOR3_X1 8]
flank::frame
set height $template(height)
set site $template(site_width)
set enclosure 0.07
set endcap 0.18
set pad 0.15

# Size the devices within eight sites
#   Each NMOS pulls Y down alone, so each has INV_X1's 1.00 um; three of them
#   side by side need 3.24 um of Activ, more than seven sites leave. The
#   three PMOS pull Y up in series and are as wide as vdd_margin allows.
set nmos_width 1.00
set pmos_width [flank::widest_pmos]
lassign [flank::against_line $nmos_width $pmos_width] nmos_bottom nmos_top pmos_bottom pmos_top

# Contact the sources at the rail ends and the Y strips off the gap
#   MNC's source has one cut, so that the Y bar passes M1.b above it, and
#   the PMOS stack's inner nodes have no contact.
set nmos_spans [dict create 0 [flank::cuts $nmos_bottom 1 2] 1 [flank::cuts $nmos_top -1 2] \
    2 [flank::cuts $nmos_bottom 1 1] 3 [flank::cuts $nmos_top -1 2]]
set pmos_spans [dict create 0 [flank::cuts $pmos_top -1 2] 1 none 2 none 3 [flank::cuts $pmos_bottom 1 2]]

# Draw MNA, MNB and MNC, then MPA, MPB and MPC in series
#   Strips from the left are VSS, Y, VSS and Y below, and VDD, two inner
#   nodes and Y above. The PMOS row starts 0.28 um right of the NMOS row, so
#   that each column covers both of its gates and keeps Gat.b from the next.
set nmos_x $template(side_margin)
set pmos_x 0.39
lassign [flank::mos_chain n $nmos_x $nmos_bottom $template(nmos_length) [lrepeat 3 $nmos_width] $nmos_spans] ngates nstrips
lassign [flank::mos_chain p $pmos_x $pmos_bottom $template(pmos_length) [lrepeat 3 $pmos_width] $pmos_spans] pgates pstrips

# Tie the sources to the rails
foreach index {0 2} {
    flank::strap [lindex $nstrips $index] 0 [expr {$nmos_bottom + $enclosure}]
}
flank::strap [lindex $pstrips 0] [expr {$pmos_top - $enclosure}] $height

# Join each input's gates with a column across the gap
set low [expr {$nmos_top + $endcap}]
set high [expr {$pmos_bottom - $endcap}]
foreach index {0 1 2} contact {0.48 1.80 2.40} {
    set left [expr {min([lindex $ngates $index 0], [lindex $pgates $index 0], $contact - $pad)}]
    set right [expr {max([lindex $ngates $index 1], [lindex $pgates $index 1], $contact + $pad)}]
    flank::rect poly $left $low $right $high
}

# Contact each input beside the NMOS end caps, under or beside its pin
#   B's column lies between two site edges, so its contact sits 0.12 um left
#   of the B pin and its pad overlaps the pin.
set contact_y [expr {$nmos_top + 0.14 + 0.08}]
foreach name {A B C} index {1 2 3} edge {1 4 5} contact {0.48 1.80 2.40} {
    flank::polycontact $contact $contact_y
    flank::track_pin $name $index input $edge 7
}

# Join the Y strips through the Y pin on the seventh site edge
#   A bar from MNA's drain across the B and C columns reaches the pin below
#   the input pins, and a strap as wide as strip and pin together runs from
#   the pin's top to the PMOS strip.
set ndrain [lindex $nstrips 1]
lassign [flank::track_pin Y 4 output 7 6] y_low y_high
flank::rect m1 $ndrain [flank::grid [expr {$y_low + 0.005}]] [expr {7 * $site + 0.11}] [flank::grid [expr {$y_low + 0.165}]]
flank::rect m1 [lindex $pstrips 3] [expr {$y_high - 0.16}] [expr {7 * $site + 0.11}] [expr {$pmos_bottom + $enclosure}]
flank::rails 5 6

property generated_by "cells/NOR3_X1/NOR3_X1.tcl"
flank::finish NOR3_X1 [file join $here NOR3_X1]
