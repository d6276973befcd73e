# BUF_X3 layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start BUF_X3 11]
flank::frame
set height $template(height)
set pitch $template(track_pitch)
set site $template(site_width)
set middle $template(nwell_line)
set half_wire 0.065
set poly_to_activ 0.07
set enclosure 0.07

# Place both devices against the NWell line
#   The drains of the two stages meet across the shortest gap.
lassign [flank::against_line 1.50 2.00] nmos_bottom nmos_top pmos_bottom mp_top
set p1_top [expr {$pmos_bottom + 1.50}]
set low [expr {$nmos_top + 0.18}]
set high [expr {$pmos_bottom - 0.18}]

# Contact the strips of the first stage alone with two cuts
#   The first stage drives only the inner net, so two cuts carry its current,
#   and the shorter strips couple less to the gates beside them. The drains
#   keep their cuts next to the line, P1's outer source next to VDD.
set two_cuts 0.50
set nmos_spans [dict create 0 [list [expr {$nmos_top - $enclosure - $two_cuts}] [expr {$nmos_top - $enclosure}]]]
set pmos_spans [dict create \
    0 [list [expr {$p1_top - $enclosure - $two_cuts}] [expr {$p1_top - $enclosure}]] \
    1 [list [expr {$pmos_bottom + $enclosure}] [expr {$pmos_bottom + $enclosure + $two_cuts}]]]

# Draw N1 and MN's two fingers on one Activ
#   Gates from the left are A, inner and inner, strips inner, source, Y and
#   source. The A pin lies midway between the first two strips.
lassign [flank::mos_chain n 1.28 $nmos_bottom $template(nmos_length) {1.50 1.50 1.50} $nmos_spans] ngates nstrips

# Draw P1's two fingers and MP's three on one stepped Activ
#   Gates from the left are A, A and three inner, strips source, inner, the
#   shared source, Y, source and Y. The last Y strip is centred on the Y pin's
#   site edge.
lassign [flank::mos_chain p 0.22 $pmos_bottom $template(pmos_length) {1.50 1.50 2.00 2.00 2.00} $pmos_spans] pgates pstrips

# Tie the sources to the rails
foreach index {1 3} {
    flank::strap [lindex $nstrips $index] 0 [expr {$nmos_bottom + $enclosure}]
}
flank::strap [lindex $pstrips 0] [expr {$p1_top - $enclosure}] $height
foreach index {2 4} {
    flank::strap [lindex $pstrips $index] [expr {$mp_top - $enclosure}] $height
}

# Contact A under N1's gate
#   Cnt.e keeps the contact 0.14 um from Activ, and the pin runs up over the gate.
flank::polycontact [expr {4 * $site}] [expr {$nmos_bottom - 0.22}]
flank::pin A 1 input 4 [expr {1.5 * $pitch}] [expr {4.5 * $pitch}]

# Join the A gates
#   P1's fingers meet above their Activ, where no wire crosses.
set a_column [expr {[lindex $ngates 0 0] + $half_wire}]
flank::poly_wire $a_column $low $a_column $high
set a_left [expr {([lindex $pgates 0 0] + [lindex $pgates 0 1]) / 2.0}]
set a_right [expr {([lindex $pgates 1 0] + [lindex $pgates 1 1]) / 2.0}]
set a_bar [expr {$p1_top + $poly_to_activ + $half_wire}]
flank::poly_wire $a_left $a_bar $a_right $a_bar

# Join the inner gates and contact them left of the Y strips
#   One column links N's and MP's first fingers, with its contact pad M1.b
#   (0.18 um) from MP's first Y strip. Bars along the end caps, Gat.d (0.07 um)
#   clear of Activ, reach the other fingers, and each crosses one Y strip.
set inner_x [expr {[lindex $pstrips 3] - 0.18 - 0.08}]
set bar_left [expr {$inner_x - $half_wire}]
set low_bar [expr {$nmos_top + $poly_to_activ + $half_wire}]
set high_bar [expr {$pmos_bottom - $poly_to_activ - $half_wire}]
flank::poly_wire $inner_x $low $inner_x $high
flank::poly_wire $bar_left $low_bar [expr {[lindex $ngates 2 0] + 2 * $half_wire}] $low_bar
flank::poly_wire $bar_left $high_bar [expr {[lindex $pgates 4 0] + 2 * $half_wire}] $high_bar
flank::polycontact $inner_x $middle

# Link the first-stage drains to the inner contact
flank::rect m1 [lindex $pstrips 1] [expr {$middle - 0.08}] $inner_x [expr {$middle + 0.08}]
flank::strap [lindex $nstrips 0] [expr {$nmos_top - $enclosure}] [expr {$middle + 0.08}]
flank::strap [lindex $pstrips 1] [expr {$middle - 0.08}] [expr {$pmos_bottom + $enclosure}]

# Join the output drains with a bar under MP and the Y pin
set bar_bottom [expr {6.5 * $pitch}]
set bar_top [expr {$bar_bottom + 0.16}]
flank::rect m1 [lindex $pstrips 3] $bar_bottom [expr {[lindex $pstrips 5] + 0.16}] $bar_top
flank::strap [lindex $nstrips 2] [expr {$nmos_top - $enclosure}] $bar_top
flank::strap [lindex $pstrips 3] $bar_bottom [expr {$pmos_bottom + $enclosure}]
flank::pin Y 2 output 10 $bar_bottom [expr {9.5 * $pitch}]
flank::rails 3 4

property generated_by "cells/BUF_X3/BUF_X3.tcl"
flank::finish BUF_X3 [file join $here BUF_X3]
