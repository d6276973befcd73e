# INV_X1 layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start INV_X1 4]
flank::frame
set height $template(height)

# Draw the NMOS by VSS and the PMOS by VDD
set nmos [flank::mos n 0.31 $template(vss_margin) 1.00 $template(nmos_length)]
set pmos_bottom [expr {$height - $template(vdd_margin) - 2.00}]
set pmos [flank::mos p 0.41 $pmos_bottom 2.00 $template(pmos_length)]

# Join the gates and bring them to the input contact
flank::rect poly 0.75 [expr {$template(vss_margin) + 1.00}] 1.25 $pmos_bottom
flank::polycontact 0.96 2.52

# Tie the sources to the rails
set nsource [lindex $nmos 1 0]
flank::rect m1 $nsource 0 [expr {$nsource + 0.16}] 0.60
set psource [lindex $pmos 1 0]
flank::rect m1 $psource [expr {$height - 0.60}] [expr {$psource + 0.16}] $height

# Join the drains with the output pin
flank::pin A 1 input 2 1.68 3.36
flank::pin Y 2 output 3 0.40 [expr {$height - 0.40}]
flank::rails 3 4

property generated_by "cells/INV_X1/INV_X1.tcl"
flank::finish INV_X1 [file join $here INV_X1]
