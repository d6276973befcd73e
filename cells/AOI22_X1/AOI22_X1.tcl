# AOI22_X1 layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start AOI22_X1 9]
flank::frame
set height $template(height)
set site $template(site_width)
set enclosure 0.07
set endcap 0.18
set pad 0.15

# Size the devices within nine sites
#   Each NMOS stack pulls Y down as NAND2_X1's does, so all four have its
#   1.55 um. The PMOS pull Y up two in series and are as wide as vdd_margin
#   allows.
set nmos_width 1.55
set pmos_width [flank::widest_pmos]
lassign [flank::against_line $nmos_width $pmos_width] nmos_bottom nmos_top pmos_bottom pmos_top

# Contact the sources at the rail ends, the Y strips off the pins and the PMOS middle node at its links
#   The NMOS stacks' inner nodes have no contact. The three strips of the
#   PMOS middle node meet in a link under the VDD strip's cuts and a link
#   over the Y strip's, so the middle strip is contacted along its height.
set link_low [expr {$pmos_bottom + 0.13}]
set link_high [expr {$pmos_top - 0.13}]
set low_span [list [expr {$link_low + 0.05}] [expr {$link_low + 0.55}]]
set high_span [list [expr {$link_high - 0.55}] [expr {$link_high - 0.05}]]
set nmos_spans [dict create 0 [flank::cuts $nmos_bottom 1 2] 1 none \
    2 [flank::cuts [expr {$nmos_top - 0.15}] -1 2] 3 none 4 [flank::cuts $nmos_bottom 1 2]]
set pmos_spans [dict create 0 $low_span 1 [flank::cuts $pmos_top -1 2] \
    2 [list [lindex $low_span 0] [lindex $high_span 1]] 3 [flank::cuts $pmos_bottom 1 2] 4 $high_span]

# Draw MNA1 to MNB2, then MPA1 to MPB2, in the same order
#   Strips from the left are VSS, inner, Y, inner and VSS below, and middle,
#   VDD, middle, Y and middle above.
set x0 $template(side_margin)
lassign [flank::mos_chain n $x0 $nmos_bottom $template(nmos_length) [lrepeat 4 $nmos_width] $nmos_spans] ngates nstrips
lassign [flank::mos_chain p $x0 $pmos_bottom $template(pmos_length) [lrepeat 4 $pmos_width] $pmos_spans] pgates pstrips

# Tie the sources to the rails
foreach index {0 4} {
    flank::strap [lindex $nstrips $index] 0 [expr {$nmos_bottom + $enclosure}]
}
flank::strap [lindex $pstrips 1] [expr {$pmos_top - $enclosure}] $height

# Link the middle node's strips under the VDD cuts and over the Y cuts
flank::rect m1 [lindex $pstrips 0] $link_low [expr {[lindex $pstrips 2] + 0.16}] [expr {$link_low + 0.16}]
flank::rect m1 [lindex $pstrips 2] [expr {$link_high - 0.16}] [expr {[lindex $pstrips 4] + 0.16}] $link_high

# Join each input's gates with a column across the gap
set low [expr {$nmos_top + $endcap}]
set high [expr {$pmos_bottom - $endcap}]
foreach index {0 1 2 3} edge {1 3 5 7} {
    set left [expr {min([lindex $ngates $index 0], [lindex $pgates $index 0], $edge * $site - $pad)}]
    set right [expr {max([lindex $ngates $index 1], [lindex $pgates $index 1], $edge * $site + $pad)}]
    flank::rect poly $left $low $right $high
}

# Contact each input beside the NMOS end caps, under its pin
set contact_y [expr {$nmos_top + 0.14 + 0.08}]
foreach name {A1 A2 B1 B2} index {1 2 3 4} edge {1 3 5 7} {
    flank::polycontact [expr {$edge * $site}] $contact_y
    flank::track_pin $name $index input $edge 7
}

# Join the NMOS and PMOS Y strips through the Y pin on the sixth site edge
#   A bar across MNB1's column reaches the pin below the B1 pin, and a strap
#   as wide as pin and strip together runs from the pin's top to the PMOS strip.
set ndrain [lindex $nstrips 2]
lassign [flank::track_pin Y 5 output 6 6] y_low y_high
flank::rect m1 $ndrain [flank::grid [expr {$y_low + 0.005}]] [expr {6 * $site + 0.11}] [flank::grid [expr {$y_low + 0.165}]]
flank::rect m1 [expr {6 * $site - 0.11}] [expr {$y_high - 0.16}] [expr {[lindex $pstrips 3] + 0.16}] [expr {$pmos_bottom + $enclosure}]
flank::rails 6 7

property generated_by "cells/AOI22_X1/AOI22_X1.tcl"
flank::finish AOI22_X1 [file join $here AOI22_X1]
