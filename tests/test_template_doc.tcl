# Template table generator tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
set cases [file join $root tests cases template]
set scratch [file join $root build tests template_doc.[pid]]
file delete -force $scratch
file mkdir $scratch

# Run the generator; returns its exit status
proc generate {source output} {
    global root scratch
    set log [file join $scratch [file tail $output].log]
    return [run_status [list tclsh [file join $root scripts template_doc.tcl] $source $output] $log $log.err]
}

proc report {name problem} {
    report_case template $name [expr {$problem eq "" ? {} : [list $problem]}]
}

# Compare the committed table with a fresh one
puts "test_template_doc: case current"
set fresh [file join $scratch values.rst]
set problem ""
if {[generate [file join $root decks template.tcl] $fresh] != 0} {
    set problem "the generator failed on decks/template.tcl"
} else {
    if {[read_text $fresh] ne [read_text [file join $root doc template_values.rst]]} {
        set problem "doc/template_values.rst is stale; run tclsh scripts/template_doc.tcl decks/template.tcl doc/template_values.rst"
    }
}
report current $problem

# Refuse a missing file, a value with no reason and a value that is no number
foreach {name source} [list missing [file join $cases absent.tcl] \
        no_reason [file join $cases no_reason.tcl] not_number [file join $cases not_number.tcl]] {
    puts "test_template_doc: case $name"
    set output [file join $scratch $name.rst]
    set problem ""
    if {[generate $source $output] == 0} {
        set problem "the generator accepted $source"
    } elseif {[file exists $output] || [file exists $output.part]} {
        set problem "a table was left behind"
    }
    report $name $problem
}

file delete -force $scratch
