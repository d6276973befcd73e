# TIEHI layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start TIEHI 4]
flank::frame
set height $template(height)
set site $template(site_width)
set enclosure 0.07
set endcap 0.18
set pad 0.15

# Place both devices against the NWell line
lassign [flank::against_line 1.00 2.00] nmos_bottom nmos_top pmos_bottom pmos_top

# Put two cuts at the far end of the source and the near end of each drain
set nmos_spans [dict create 0 [flank::cuts $nmos_bottom 1 2] 1 [flank::cuts $nmos_top -1 2]]
set pmos_spans [dict create 0 [flank::cuts $pmos_top -1 2] 1 [flank::cuts $pmos_bottom 1 2]]

# Draw MN and MP with their drain strips on the third site edge
lassign [flank::mos_chain n 0.29 $nmos_bottom $template(nmos_length) {1.00} $nmos_spans] ngates nstrips
lassign [flank::mos_chain p 0.39 $pmos_bottom $template(pmos_length) {2.00} $pmos_spans] pgates pstrips

# Tie the sources to the rails
flank::strap [lindex $nstrips 0] 0 [expr {$nmos_bottom + $enclosure}]
flank::strap [lindex $pstrips 0] [expr {$pmos_top - $enclosure}] $height

# Contact the gates above MN's drain, Cnt.e (0.14 um) clear of its Activ
#   The contact's pad reaches back to MN's gate, and a column from there joins
#   MP's end cap, so the one poly net is the tie node.
set drain_x [expr {[lindex $nstrips 1] + 0.08}]
set contact_y [expr {$nmos_top + 0.14 + 0.08}]
flank::polycontact $drain_x $contact_y
flank::rect poly [lindex $ngates 0 0] [expr {$contact_y - $pad}] [expr {$drain_x - $pad}] [expr {$contact_y + $pad}]
flank::rect poly [lindex $ngates 0 0] [expr {$nmos_top + $endcap}] [expr {[lindex $pgates 0 0] + 0.13}] [expr {$pmos_bottom - $endcap}]

# Diode-connect MN: run its drain strip up into the contact's pad
flank::strap [lindex $nstrips 1] [expr {$nmos_top - $enclosure}] [expr {$contact_y + 0.13}]

# Label MP's drain as Y, clear of the tie node
flank::track_pin Y 1 output 3 9
flank::rails 2 3

property generated_by "cells/TIEHI/TIEHI.tcl"
flank::finish TIEHI [file join $here TIEHI]
