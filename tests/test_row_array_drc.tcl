# Row array DRC script tests

# Find the project, the KLayout stand-in and the case drawer
source [file join [file dirname [file normalize [info script]]] common.tcl]
require_env PDK_ROOT row_array_drc
set python [require_env PYTHON_EXE row_array_drc]
set stub_dir [file join $root tests cases row_array_drc]
set drawer [file join $root tests cases array_cases.py]
set scratch_root [file join $root build tests row_array_drc.[pid]]
file delete -force $scratch_root
file mkdir $scratch_root

# Draw the small cells of the array builder's good case
set status [run_status [list $python $drawer [file join $scratch_root cells]] \
    [file join $scratch_root draw.out] [file join $scratch_root draw.err]]
if {$status != 0} {
    puts "fail: row_array_drc/draw: array_cases.py exited with status $status"
    exit 1
}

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
    return [list $status [lindex $lines end]]
}

# Judge one case against its expected status and message
proc check_case {name stub cells expected pattern} {
    lassign [run_case $name $stub $cells] status said
    set problems {}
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
    table_fails fail:nbulay $cells 1 {*a table of run_drc.py failed*} \
    table_unfinished unfinished:latchup $cells 1 {*table latchup did not run to its end*} \
    extra_rules_fail fail:sg13g2_maximal $cells 1 {*a table of run_drc.py failed*} \
    report_garbled garbled:psd $cells 1 {*could not read a table's report*} \
    marker marker:psd $cells 1 {*ROW_ARRAY has 1 kit DRC markers*pSD.a*} \
    missing_gds clean:none {CELLA TAP FILL NONE} 1 {*build/gds/NONE.gds is missing*} \
] {
    puts "test_row_array_drc: case $name"
    flush stdout
    if {[catch {check_case $name $stub $cells $expected $pattern} problems]} {
        set problems [list "error: $problems"]
    }
    report_case row_array_drc $name $problems
}

# Remove the scratch folder
file delete -force $scratch_root
