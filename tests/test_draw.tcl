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
