# NOR2_X1 layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start NOR2_X1 6]
flank::frame
set height $template(height)
set site $template(site_width)
set enclosure 0.07
set endcap 0.18
set pad 0.15

# Size the devices within six sites
#   MNA and MNB each pull Y down alone, so each has INV_X1's 1.00 um. MPA and
#   MPB pull Y up in series and are as wide as vdd_margin allows, because a
#   second finger does not fit (doc/template.rst).
set nmos_width 1.00
set pmos_width [flank::widest_pmos]
lassign [flank::against_line $nmos_width $pmos_width] nmos_bottom nmos_top pmos_bottom pmos_top

# Contact the sources at the rail ends and the Y strips off the gap
#   The NMOS Y strip's cuts stop M1.b below the B pin, MNB's source has one
#   cut so that the Y bar passes M1.b above it, and the PMOS stack's inner
#   node has no contact.
set nmos_spans [dict create 0 [flank::cuts $nmos_bottom 1 2] \
    1 [flank::cuts [expr {$nmos_top - 0.15}] -1 2] 2 [flank::cuts $nmos_bottom 1 1]]
set pmos_spans [dict create 0 [flank::cuts $pmos_top -1 2] 1 none 2 [flank::cuts $pmos_bottom 1 2]]

# Draw MNA and MNB beside the shared Y strip, then MPA and MPB in series
#   Strips from the left are VSS, Y and VSS below, and VDD, inner and Y above.
set nmos_x $template(side_margin)
set pmos_x 0.21
lassign [flank::mos_chain n $nmos_x $nmos_bottom $template(nmos_length) [list $nmos_width $nmos_width] $nmos_spans] ngates nstrips
lassign [flank::mos_chain p $pmos_x $pmos_bottom $template(pmos_length) [list $pmos_width $pmos_width] $pmos_spans] pgates pstrips

# Tie the sources to the rails
foreach index {0 2} {
    flank::strap [lindex $nstrips $index] 0 [expr {$nmos_bottom + $enclosure}]
}
flank::strap [lindex $pstrips 0] [expr {$pmos_top - $enclosure}] $height

# Join each input's gates with a column across the gap
set low [expr {$nmos_top + $endcap}]
set high [expr {$pmos_bottom - $endcap}]
foreach index {0 1} edge {1 3} {
    set left [expr {min([lindex $ngates $index 0], [lindex $pgates $index 0], $edge * $site - $pad)}]
    set right [expr {max([lindex $ngates $index 1], [lindex $pgates $index 1])}]
    flank::rect poly $left $low $right $high
}

# Contact each input beside the NMOS end caps, under its pin
set contact_y [expr {$nmos_top + 0.14 + 0.08}]
foreach name {A B} index {1 2} edge {1 3} {
    flank::polycontact [expr {$edge * $site}] $contact_y
    flank::track_pin $name $index input $edge 7
}

# Join the NMOS and PMOS Y strips through the Y pin on the fifth site edge
#   A bar across MNB's column reaches the pin below the B pin, and a strap as
#   wide as strip and pin together runs from the pin's top to the PMOS strip.
set ndrain [lindex $nstrips 1]
lassign [flank::track_pin Y 3 output 5 6] y_low y_high
flank::rect m1 $ndrain [flank::grid [expr {$y_low + 0.005}]] [expr {5 * $site + 0.11}] [flank::grid [expr {$y_low + 0.165}]]
flank::rect m1 [lindex $pstrips 2] [expr {$y_high - 0.16}] [expr {5 * $site + 0.11}] [expr {$pmos_bottom + $enclosure}]
flank::rails 4 5

property generated_by "cells/NOR2_X1/NOR2_X1.tcl"
flank::finish NOR2_X1 [file join $here NOR2_X1]
