# Template table generator tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases template]
set scratch [file join $root build tests template_doc.[pid]]
file delete -force $scratch
file mkdir $scratch

# Run the generator; returns its exit status
proc generate {source output} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root scripts template_doc.tcl] $source $output 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "could not run tclsh: $message"
        }
        set status [lindex $code 2]
    }
    return $status
}

proc report {name problem} {
    if {$problem eq ""} {
        puts "pass: template/$name"
    } else {
        puts "fail: template/$name: $problem"
    }
}

# Compare the committed table with a fresh one
puts "test_template_doc: case current"
set fresh [file join $scratch values.rst]
set problem ""
if {[generate [file join $root decks template.tcl] $fresh] != 0} {
    set problem "the generator failed on decks/template.tcl"
} else {
    set handle [open $fresh r]
    set new [read $handle]
    close $handle
    set handle [open [file join $root doc template_values.rst] r]
    set old [read $handle]
    close $handle
    if {$new ne $old} {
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
