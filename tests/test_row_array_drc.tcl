# Row array DRC script tests

# Find the project and the KLayout stand-in
source [file join [file dirname [file normalize [info script]]] common.tcl]
require_env PDK_ROOT row_array_drc
set python [require_env PYTHON_EXE row_array_drc]
set stub_dir [file join $root tests cases row_array_drc]
set scratch_root [file join $root build tests row_array_drc.[pid]]
file delete -force $scratch_root
file mkdir $scratch_root

# Draw the small cells of the array builder's good case
draw_array_cells row_array_drc $python $scratch_root

# Run the script in a copy with the stand-in first on PATH; returns status and last line
proc run_case {name stub cells} {
    global root scratch_root stub_dir env
    set copy [file join $scratch_root $name]
    file mkdir [file join $copy tests] [file join $copy build gds]
    foreach script {row_array_drc.sh row_array.py} {
        file copy [file join $root tests $script] [file join $copy tests $script]
    }
    foreach cell $cells {
        set source [file join $scratch_root cells good $cell.gds]
        if {[file exists $source]} {
            file copy $source [file join $copy build gds $cell.gds]
        }
    }
    set saved_path $env(PATH)
    set env(FLANK_REAL_KLAYOUT) [auto_execok klayout]
    set env(PATH) "$stub_dir:$saved_path"
    set env(FLANK_STUB) $stub
    set output [file join $copy run.out]
    set status [run_status [list bash [file join $copy tests row_array_drc.sh] TAP FILL {*}$cells] \
        $output $output.err]
    set env(PATH) $saved_path
    unset env(FLANK_STUB) env(FLANK_REAL_KLAYOUT)
    set lines [split [string trim "[read_text $output][read_text $output.err]"] "\n"]
    puts "test_row_array_drc: $name: exit status $status, [lindex $lines end]"
    return [list $status [lindex $lines end] $lines]
}

# Judge one case against its expected status and message
#   Each of lines is a pattern that some line of the output must match.
proc check_case {name stub cells expected pattern {lines {}}} {
    lassign [run_case $name $stub $cells] status said output
    set problems {}
    foreach line $lines {
        if {[lsearch -glob $output $line] < 0} {
            lappend problems "no output line matches '$line'"
        }
    }
    if {($expected == 0) != ($status == 0)} {
        lappend problems "exit status $status, expected [expr {$expected == 0 ? 0 : {a failure}}]"
    }
    if {![string match $pattern $said]} {
        lappend problems "last line '$said' does not match '$pattern'"
    }
    return $problems
}

# Run the cases
set cells {CELLA TAP FILL}
foreach {name stub cells expected pattern} [list \
    clean clean:none $cells 0 {row_array_drc: PASS} \
    main_fails fail:main $cells 1 {*run_drc.py stopped with an error*} \
    main_unfinished unfinished:main $cells 1 {*the main run did not go to its end*} \
    extra_rules_fail fail:sg13g2_maximal $cells 1 {*run_drc.py stopped with an error*} \
    extra_rules_unfinished unfinished:sg13g2_maximal $cells 1 {*the sg13g2_maximal run did not go to its end*} \
    report_garbled garbled:main $cells 1 {*run_drc.py stopped with an error*} \
    marker marker:main $cells 1 {*ROW_ARRAY has 1 kit DRC markers*pSD.a*} \
    missing_gds clean:none {CELLA TAP FILL NONE} 1 {*build/gds/NONE.gds is missing*} \
] {
    puts "test_row_array_drc: case $name"
    flush stdout
    set lines {}
    if {$name eq "marker"} {
        # The stand-in's marker lies at y = 0.05 um, inside the first row and outside the second
        set lines {{row_array_drc: ROW_ARRAY row 1 (y = 0.000 to *): 1 markers}
            {row_array_drc: ROW_ARRAY row 2 (y = * to 0.000 um): 0 markers}}
    }
    if {[catch {check_case $name $stub $cells $expected $pattern $lines} problems]} {
        set problems [list "error: $problems"]
    }
    report_case row_array_drc $name $problems
}

# Remove the scratch folder
file delete -force $scratch_root
