# Abutment item printer tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
set script [file join $root scripts abutment_items.tcl]
set cases [file join $root tests cases abutment_items]

# Run the printer on one report; returns its exit status and output
proc run_printer {name} {
    global script cases root
    set output [file join $root build tests abutment_items.[pid].out]
    file mkdir [file dirname $output]
    set status [run_status [list [info nameofexecutable] $script [file join $cases $name]] $output $output.err]
    set said [string trim [read_text $output]]
    file delete $output $output.err
    puts "test_abutment_items: $name: exit status $status, $said"
    return [list $status $said]
}

# Print the junction count of a passing report
lassign [run_printer good.json] status said
set problems {}
if {$status != 0} {
    lappend problems "exit status $status"
}
if {$said ne "abutment_items: rows_6.72um: pass, no violation on 465 side-by-side junctions in 26 rows"} {
    lappend problems "printed '$said'"
}
report_case abutment_items good $problems

# Refuse a report without the check, its items or an item's text, a garbled one and a missing one
foreach {name pattern} {
    no_abutment.json {*has no abutment check with items*}
    no_items.json {*abutment check of * has no item*}
    no_text.json {*an abutment item of * has no text*}
    garbled.json {*cannot parse the signoff report*}
    missing.json {*cannot read the signoff report*}
} {
    lassign [run_printer $name] status said
    report_case abutment_items [file rootname $name] [expect_refusal $status $said "abutment_items: FAIL: $pattern"]
}
