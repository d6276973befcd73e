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
