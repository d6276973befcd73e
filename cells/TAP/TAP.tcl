# TAP layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start TAP 2]
set height $template(height)

# Stop the pSD band short of the ntap1
set ntap_bottom [expr {$height - 0.47}]
flank::frame psd_top [expr {$ntap_bottom - 0.03}]

# Draw the ntap1 under VDD and the ptap1 under VSS, each joined to its rail
#   The ptap1 keeps 0.16 um of its grown pSD from each edge, so that two TAPs
#   side by side or mirrored across VSS keep pSD.b between their implants.
flank::tie ntap 0.19 $ntap_bottom 0.77 [expr {$height - 0.12}]
flank::rect m1 0.26 [expr {$ntap_bottom + 0.02}] 0.70 $height
flank::tie ptap 0.19 0.19 0.77 0.54
flank::rect m1 0.26 0 0.70 0.52

flank::rails 1 2

property generated_by "cells/TAP/TAP.tcl"
flank::finish TAP [file join $here TAP]
