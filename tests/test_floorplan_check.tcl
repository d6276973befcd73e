# FLANK NWell clearance check tests

# Find the project, the checker and the Python that has KLayout
source [file join [file dirname [file normalize [info script]]] common.tcl]
set checker [file join $root tests floorplan_check.py]
set drawer [file join $root tests cases nwell_cases.py]
set python [require_env PYTHON_EXE floorplan]
set scratch_root [file join $root build tests floorplan_check.[pid]]
file delete -force $scratch_root
file mkdir $scratch_root

# Run a Python script; returns its exit status and output lines
proc run_python {label arguments} {
    global python scratch_root
    set output [file join $scratch_root $label.out]
    set status [run_status [list $python {*}$arguments] $output $output.err]
    set lines [split [string trim "[read_text $output][read_text $output.err]"] "\n"]
    return [list $status $lines]
}

# Check one GDS; returns the list of problems
#   An empty rule means the check must pass. Otherwise it must fail, and a
#   rule of "input" means the checker must refuse the input without judging it.
proc check_case {label gds top rule} {
    global checker
    lassign [run_python $label [list $checker check $gds $top]] status lines
    puts "test_floorplan_check: exit status $status, [lindex $lines end]"
    set problems {}

    # Expect a clean run
    if {$rule eq ""} {
        if {$status != 0} {
            lappend problems "exit status $status, expected 0 ([lindex $lines 0])"
        }
        return $problems
    }

    # Expect a failure that names the rule, and no other rule
    if {$status == 0} {
        lappend problems "exit status 0, expected a failure"
    }
    set rules {}
    foreach line $lines {
        if {[regexp {^(NW\.[a-z0-9]+): } $line -> named]} {
            dict set rules $named 1
        }
    }
    if {$rule eq "input"} {
        if {[lsearch -glob $lines "floorplan_check: *"] < 0} {
            lappend problems "no floorplan_check message ([lindex $lines end])"
        }
        if {[dict size $rules] > 0} {
            lappend problems "judged [join [dict keys $rules] {, }] on input it should refuse"
        }
        return $problems
    }
    if {![dict exists $rules $rule]} {
        lappend problems "no $rule line printed"
    }
    dict unset rules $rule
    if {[dict size $rules] > 0} {
        lappend problems "also printed [join [dict keys $rules] {, }]"
    }
    return $problems
}

# Draw the cases
puts "test_floorplan_check: drawing the cases with tests/cases/nwell_cases.py"
flush stdout
set cases_dir [file join $scratch_root cases]
if {[catch {run_python draw [list $drawer $cases_dir]} result]} {
    set result [list error [list $result]]
}
lassign $result status lines
if {$status ne "0"} {
    puts "fail: floorplan/draw: nwell_cases.py exited with status $status ([lindex $lines end])"
    file delete -force $scratch_root
    exit 1
}

# List each case as name, GDS, top cell and the rule it must break
set cases {}
foreach {name rule} {
    space_good {}
    space_short NW.b1
    tie_good {}
    tie_short NW.f1
    tie_thin {}
    garbled input
    merged {}
} {
    lappend cases [list $name [file join $cases_dir $name.gds] $name $rule]
}
lappend cases [list missing [file join $cases_dir missing.gds] missing input]
lappend cases [list wrong_top [file join $cases_dir space_good.gds] missing input]

# Run the cases
foreach case $cases {
    lassign $case name gds top rule
    puts "test_floorplan_check: case $name"
    flush stdout
    if {[catch {check_case $name $gds $top $rule} problems]} {
        set problems [list "error: $problems"]
    }
    report_case floorplan $name $problems
}

# Remove the scratch folder
file delete -force $scratch_root
