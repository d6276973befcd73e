# Drawing procedure tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts draw.tcl]

# Contact rows: two cuts up from a bottom edge and down from a top edge, one cut, three cuts
set problems {}
foreach {edge sense count expected} {
    1.32 1 2 {1.39 1.89}
    2.32 -1 2 {1.75 2.25}
    5.56 -1 1 {5.33 5.49}
    0.0 1 3 {0.07 0.91}
} {
    set got [flank::cuts $edge $sense $count]
    if {abs([lindex $got 0] - [lindex $expected 0]) > 1e-9 || abs([lindex $got 1] - [lindex $expected 1]) > 1e-9} {
        lappend problems "cuts $edge $sense $count gave '$got', expected '$expected'"
    }
}
report_case draw cuts $problems

# Devices against the NWell line: 0.62 um below and above it, at two sizes
set problems {}
foreach {widths expected} {
    {1.00 2.00} {1.32 2.32 3.56 5.56}
    {1.50 2.00} {0.82 2.32 3.56 5.56}
} {
    set got [flank::against_line {*}$widths]
    foreach value $got reference $expected {
        if {abs($value - $reference) > 1e-9} {
            lappend problems "against_line $widths gave '$got', expected '$expected'"
            break
        }
    }
}
report_case draw against_line $problems

# Record what mos_chain paints instead of painting it
proc flank::rect {layer x1 y1 x2 y2} {
    lappend ::painted [list $layer $x1 $y1 $x2 $y2]
}

# Series stack: the inner strip has no contact and the gates stand Gat.b1 apart
set problems {}
set painted {}
lassign [flank::mos_chain n 0.41 0.77 0.6 {1.55 1.55} {1 none}] gates strips
set gap [expr {[lindex $gates 1 0] - [lindex $gates 0 1]}]
if {abs($gap - 0.25) > 1e-9} {
    lappend problems "the stacked gates stand $gap um apart, expected 0.25"
}
if {abs([lindex $strips 1] - [lindex $gates 0 1]) > 1e-9} {
    lappend problems "the inner strip's x is [lindex $strips 1], expected the gap's left edge [lindex $gates 0 1]"
}
set contacts [lsearch -all -inline -index 0 $painted hvndc]
if {[llength $contacts] != 2} {
    lappend problems "[llength $contacts] contact rows painted, expected 2 (the outer strips)"
}
foreach contact $contacts {
    if {[lindex $contact 1] > [lindex $gates 0 1] && [lindex $contact 1] < [lindex $gates 1 0]} {
        lappend problems "a contact is painted in the stack's gap: $contact"
    }
}
report_case draw stack/inner_node $problems

# Series stack refusals: unequal widths beside the inner node, and a row end without contacts
set problems {}
lappend problems {*}[expect_error "unequal widths" {flank::mos_chain n 0.41 0.77 0.6 {1.55 1.00} {1 none}} "*one width*"]
lappend problems {*}[expect_error "left end" {flank::mos_chain n 0.41 0.77 0.6 {1.55 1.55} {0 none}} "*ends the row*"]
lappend problems {*}[expect_error "right end" {flank::mos_chain n 0.41 0.77 0.6 {1.55 1.55} {2 none}} "*ends the row*"]
report_case draw stack/refusals $problems
