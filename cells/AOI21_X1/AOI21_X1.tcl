# AOI21_X1 layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start AOI21_X1 7]
flank::frame
set height $template(height)
set site $template(site_width)
set enclosure 0.07
set endcap 0.18
set pad 0.15

# Size the devices within seven sites
#   MNA1 and MNA2 in series pull Y down about as fast as MNB alone, which
#   matches INV_X1's 1.00 um (doc/template.rst). Every PMOS is as wide as
#   vdd_margin allows, because two of them in series pull Y up and a second
#   finger does not fit.
set nmos_width 1.55
set pmos_width [flank::widest_pmos]
lassign [flank::against_line $nmos_width $pmos_width] nmos_bottom nmos_top pmos_bottom pmos_top

# Contact the sources at the rail ends and the inner strips off the gap
#   MNA1 and MNA2 share an inner node with no contact. The Y strip's cuts stop
#   M1.b (0.18 um) below the B pin, and the cuts of the two PMOS inner strips
#   start M1.b above the pins, so that the link between them passes clear.
set link_low [expr {$pmos_bottom + 0.13}]
set inner [list [expr {$link_low + 0.05}] [expr {$link_low + 0.05 + 0.50}]]
set nmos_spans [dict create 0 [flank::cuts $nmos_bottom 1 2] 1 none \
    2 [flank::cuts [expr {$nmos_top - 0.15}] -1 2] 3 [flank::cuts $nmos_bottom 1 2]]
set pmos_spans [dict create 0 $inner 1 [flank::cuts $pmos_top -1 2] 2 $inner 3 [flank::cuts $pmos_bottom 1 2]]

# Draw MNA1, MNA2 and MNB, then MPA1, MPA2 and MPB, in the same order
#   Strips from the left are VSS, inner, Y and VSS below, and inner, VDD,
#   inner and Y above. MNB's Activ shares the bottom edge of the stack's.
set nmos_x [expr {$template(side_margin)}]
set pmos_x 0.21
lassign [flank::mos_chain n $nmos_x $nmos_bottom $template(nmos_length) [list $nmos_width $nmos_width 1.00] $nmos_spans] ngates nstrips
lassign [flank::mos_chain p $pmos_x $pmos_bottom $template(pmos_length) [list $pmos_width $pmos_width $pmos_width] $pmos_spans] pgates pstrips

# Tie the sources to the rails
foreach index {0 3} {
    flank::strap [lindex $nstrips $index] 0 [expr {$nmos_bottom + $enclosure}]
}
flank::strap [lindex $pstrips 1] [expr {$pmos_top - $enclosure}] $height

# Link the two PMOS inner strips under the VDD strip's cuts
flank::rect m1 [lindex $pstrips 0] $link_low [expr {[lindex $pstrips 2] + 0.16}] [expr {$link_low + 0.16}]

# Join each input's gates with a column across the gap
#   MNB's column starts at its own end cap, Gat.d beside the stack's Activ.
set high [expr {$pmos_bottom - $endcap}]
set pins {}
foreach index {0 1 2} name {A1 A2 B} edge {1 3 5} {
    set bottom [expr {$nmos_bottom + [lindex {0 0 1.00} $index] + $endcap}]
    if {$index < 2} {
        set bottom [expr {$nmos_top + $endcap}]
    }
    set left [expr {min([lindex $ngates $index 0], [lindex $pgates $index 0])}]
    set right [expr {max([lindex $ngates $index 1], [lindex $pgates $index 1])}]
    if {$index < 2} {
        set left [expr {min($left, $edge * $site - $pad)}]
    }
    flank::rect poly $left $bottom $right $high
}

# Contact each input beside the NMOS end caps, under its pin
#   The pins stand on the first, third and fifth site edges, centred on the
#   NWell line's track.
set contact_y [expr {$nmos_top + 0.14 + 0.08}]
foreach name {A1 A2 B} index {1 2 3} edge {1 3 5} {
    flank::polycontact [expr {$edge * $site}] $contact_y
    flank::track_pin $name $index input $edge 7
}

# Join the NMOS and PMOS Y strips through the Y pin on the sixth site edge
#   A bar across MNB's column reaches the pin below the B pin, and a strap as
#   wide as pin and strip together runs from the pin's top to the PMOS strip.
set ndrain [lindex $nstrips 2]
lassign [flank::track_pin Y 4 output 6 6] y_low y_high
flank::rect m1 $ndrain [flank::grid [expr {$y_low + 0.005}]] [expr {6 * $site + 0.11}] [flank::grid [expr {$y_low + 0.165}]]
flank::rect m1 [expr {6 * $site - 0.11}] [expr {$y_high - 0.16}] [expr {[lindex $pstrips 3] + 0.16}] [expr {$pmos_bottom + $enclosure}]
flank::rails 5 6

property generated_by "cells/AOI21_X1/AOI21_X1.tcl"
flank::finish AOI21_X1 [file join $here AOI21_X1]
