# FILL layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

flank::start FILL 1
flank::frame
flank::rails 1 2

property generated_by "cells/FILL/FILL.tcl"
flank::finish FILL [file join $here FILL]
