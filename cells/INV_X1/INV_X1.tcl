# INV_X1 layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start INV_X1 4]
flank::frame
set height $template(height)
set site $template(site_width)
set middle $template(nwell_line)
set centre [expr {round($middle / $template(track_pitch))}]
set half_wire 0.065
set enclosure 0.07
set endcap 0.18

# Place both devices against the NWell line
lassign [flank::against_line 1.00 2.00] nmos_bottom nmos_top pmos_bottom pmos_top

# Put two cuts at the far end of each source and the near end of each drain
#   The shorter strips leave the gap to the pins and couple less to the gates.
set nmos_spans [dict create 0 [flank::cuts $nmos_bottom 1 2] 1 [flank::cuts $nmos_top -1 2]]
set pmos_spans [dict create 0 [flank::cuts $pmos_top -1 2] 1 [flank::cuts $pmos_bottom 1 2]]

# Draw MN and MP with their drain strips on the Y pin's site edge
#   MN's gate is 0.10 um longer, so it starts 0.10 um further left.
lassign [flank::mos_chain n 0.29 $nmos_bottom $template(nmos_length) {1.00} $nmos_spans] ngates nstrips
lassign [flank::mos_chain p 0.39 $pmos_bottom $template(pmos_length) {2.00} $pmos_spans] pgates pstrips

# Tie the sources to the rails
flank::strap [lindex $nstrips 0] 0 [expr {$nmos_bottom + $enclosure}]
flank::strap [lindex $pstrips 0] [expr {$pmos_top - $enclosure}] $height

# Join the gates with a column from MN's left gate edge to Gat.a past MP's
#   The A contact's pad meets the column's left side over its whole height,
#   and the column meets MP's end cap over Gat.a (0.13 um), so no neck or
#   notch narrower than Gat.a and Gat.b is left where they join.
set column_left [lindex $ngates 0 0]
set column_right [expr {[lindex $pgates 0 0] + 2 * $half_wire}]
flank::rect poly $column_left [expr {$nmos_top + $endcap}] $column_right [expr {$pmos_bottom - $endcap}]

# Contact A beside MN's end cap, under the A pin on the first site edge
#   Cnt.e keeps the cut 0.14 um above MN's Activ, and the pad's side meets the
#   end cap. The A pin stands two sites from the Y pin, so the two couple little.
flank::polycontact $site [expr {$nmos_top + 0.14 + 0.08}]
flank::track_pin A 1 input 1 $centre

# Join the drains with the Y pin
flank::strap [lindex $nstrips 1] [expr {$nmos_top - $enclosure}] [expr {$pmos_bottom + $enclosure}]
flank::track_pin Y 2 output 3 $centre
flank::rails 3 4

property generated_by "cells/INV_X1/INV_X1.tcl"
flank::finish INV_X1 [file join $here INV_X1]
