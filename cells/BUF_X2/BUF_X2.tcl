# BUF_X2 layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start BUF_X2 8]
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
lassign [flank::against_line 1.00 2.00] nmos_bottom nmos_top pmos_bottom pmos_top
set low [expr {$nmos_top + 0.18}]
set high [expr {$pmos_bottom - 0.18}]

# Contact the first-stage drains with two cuts next to the line
#   The first stage drives only the inner net, so two cuts carry its current,
#   and the shorter strips couple less to the gates beside them.
set two_cuts 0.50
set nmos_spans [dict create 0 [list [expr {$nmos_top - $enclosure - $two_cuts}] [expr {$nmos_top - $enclosure}]]]
set pmos_spans [dict create 0 [list [expr {$pmos_bottom + $enclosure}] [expr {$pmos_bottom + $enclosure + $two_cuts}]]]

# Draw N1 and MN's two fingers on one Activ, then P1 and MP's
#   Gates from the left are A, inner and inner, strips inner, source, Y and
#   source, so the stages share a source strip. Both Y strips are centred on
#   the Y pin's site edge.
lassign [flank::mos_chain n 0.29 $nmos_bottom $template(nmos_length) {1.00 1.00 1.00} $nmos_spans] ngates nstrips
lassign [flank::mos_chain p 0.49 $pmos_bottom $template(pmos_length) {2.00 2.00 2.00} $pmos_spans] pgates pstrips

# Tie the sources to the rails
foreach index {1 3} {
    flank::strap [lindex $nstrips $index] 0 [expr {$nmos_bottom + $enclosure}]
    flank::strap [lindex $pstrips $index] [expr {$pmos_top - $enclosure}] $height
}

# Contact A under N1's gate
#   Cnt.e keeps the contact 0.14 um from Activ, and the pin runs up over the gate.
flank::polycontact [expr {2 * $site}] [expr {$nmos_bottom - 0.22}]
flank::pin A 1 input 2 [expr {1.5 * $pitch}] [expr {4.5 * $pitch}]

# Join the A gates with a narrow column
set a_column [expr {[lindex $pgates 0 0] + $half_wire}]
flank::poly_wire $a_column $low $a_column $high

# Join the inner gates and contact them in the middle
#   One column links the first fingers. Bars along the end caps, Gat.d
#   (0.07 um) clear of Activ, reach the second fingers under the Y strip.
set inner_x [expr {[lindex $pgates 1 0] + $half_wire}]
set bar_left [expr {$inner_x - $half_wire}]
set low_bar [expr {$nmos_top + $poly_to_activ + $half_wire}]
set high_bar [expr {$pmos_bottom - $poly_to_activ - $half_wire}]
flank::poly_wire $inner_x $low $inner_x $high
flank::poly_wire $bar_left $low_bar [expr {[lindex $ngates 2 0] + 2 * $half_wire}] $low_bar
flank::poly_wire $bar_left $high_bar [expr {[lindex $pgates 2 0] + 2 * $half_wire}] $high_bar
flank::polycontact $inner_x $middle

# Link the first-stage drains to the inner contact
flank::rect m1 [lindex $nstrips 0] [expr {$middle - 0.08}] $inner_x [expr {$middle + 0.08}]
flank::strap [lindex $nstrips 0] [expr {$nmos_top - $enclosure}] [expr {$middle + 0.08}]
flank::strap [lindex $pstrips 0] [expr {$middle - 0.08}] [expr {$pmos_bottom + $enclosure}]

# Join the output drains with the Y pin
flank::strap [lindex $nstrips 2] [expr {$nmos_top - $enclosure}] [expr {$pmos_bottom + $enclosure}]
flank::pin Y 2 output 5 [expr {$middle - 1.5 * $pitch}] [expr {$middle + 1.5 * $pitch}]
flank::rails 3 4

property generated_by "cells/BUF_X2/BUF_X2.tcl"
flank::finish BUF_X2 [file join $here BUF_X2]
