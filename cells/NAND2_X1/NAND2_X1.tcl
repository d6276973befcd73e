# NAND2_X1 layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start NAND2_X1 6]
flank::frame
set height $template(height)
set site $template(site_width)
set half_wire 0.065
set enclosure 0.07
set endcap 0.18
set pad 0.15

# Place the stacked NMOS and the parallel PMOS against the NWell line
#   Two 1.55 um NMOS in series pull Y down about as fast as INV_X1's one of
#   1.00 um. At 1.99 um, the most that vss_margin allows, the stack pulled
#   down 1.27 times as fast (doc/template.rst).
set nmos_width 1.55
lassign [flank::against_line $nmos_width 2.00] nmos_bottom nmos_top pmos_bottom pmos_top

# Contact the rail ends of the sources and the line ends of the drains
#   The stack's inner node has no contact.
set nmos_spans [dict create 0 [flank::cuts $nmos_bottom 1 2] 1 none 2 [flank::cuts $nmos_top -1 2]]
set pmos_spans [dict create 0 [flank::cuts $pmos_top -1 2] 1 [flank::cuts $pmos_bottom 1 2] 2 [flank::cuts $pmos_top -1 2]]

# Draw MNA and MNB from VSS to Y, and MPA and MPB beside the shared Y strip
#   The PMOS drain strip lies on the Y pin's site edge.
set x0 [expr {3 * $site - 0.08 - 0.95}]
lassign [flank::mos_chain n $x0 $nmos_bottom $template(nmos_length) [list $nmos_width $nmos_width] $nmos_spans] ngates nstrips
lassign [flank::mos_chain p $x0 $pmos_bottom $template(pmos_length) {2.00 2.00} $pmos_spans] pgates pstrips

# Tie the sources to the rails
flank::strap [lindex $nstrips 0] 0 [expr {$nmos_bottom + $enclosure}]
foreach index {0 2} {
    flank::strap [lindex $pstrips $index] [expr {$pmos_top - $enclosure}] $height
}

# Join each input's gates with a column across the gap
set low [expr {$nmos_top + $endcap}]
set high [expr {$pmos_bottom - $endcap}]
foreach index {0 1} {
    flank::rect poly [lindex $ngates $index 0] $low [lindex $ngates $index 1] $high
}

# Contact A beside MNA's end cap, under the A pin on the first site edge
#   A bar from the contact's pad meets the column, Gat.d clear of the Activ.
set a_y [expr {$nmos_top + 0.14 + 0.08}]
flank::polycontact $site $a_y
flank::rect poly [expr {$site + $pad}] [expr {$a_y - $pad}] [lindex $ngates 0 0] [expr {$a_y + $pad}]
flank::track_pin A 1 input 1 7

# Contact B beside MPB's end cap, under the B pin on the fourth site edge
set b_y [expr {$pmos_bottom - 0.14 - 0.08}]
flank::polycontact [expr {4 * $site}] $b_y
flank::track_pin B 2 input 4 8

# Join the NMOS drain to the PMOS drain and the Y pin on the third site edge
#   The bar runs under the B pin, M1.b (0.18 um) clear of it.
set bar_low [expr {$nmos_top + 0.08}]
set bar_high [expr {$bar_low + 0.16}]
set ndrain [lindex $nstrips 2]
flank::strap $ndrain [expr {$nmos_top - $enclosure}] $bar_high
lassign [flank::track_pin Y 3 output 3 7] y_low y_high
flank::rect m1 [expr {3 * $site - 0.11}] $bar_low [expr {$ndrain + 0.16}] $bar_high
flank::strap [lindex $pstrips 1] $y_high [expr {$pmos_bottom + $enclosure}]
flank::rails 4 5

property generated_by "cells/NAND2_X1/NAND2_X1.tcl"
flank::finish NAND2_X1 [file join $here NAND2_X1]
