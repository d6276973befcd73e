# Deck stage tests

# Find the project and the harness stand-in
source [file join [file dirname [file normalize [info script]]] common.tcl]
set python [require_env PYTHON_EXE decks]
set stand_in [file join $root tests cases decks flank.tcl]
set scratch_root [file join $root build tests decks.[pid]]
set start [clock milliseconds]
file delete -force $scratch_root
file mkdir $scratch_root

# Draw the small cells of the array builder's good case
draw_array_cells decks $python $scratch_root

# Run the stage script in a copy whose harness is the stand-in; returns its status and output lines
#   The copy judges one array of CELLA between TAP cells, each cell alone and the BiNMOS case, eight
#   targets in four runs.
proc run_case {name stub status_stub cells} {
    global root scratch_root stand_in env
    set copy [file join $scratch_root $name]
    file mkdir [file join $copy scripts] [file join $copy decks] [file join $copy build gds]
    foreach script {decks.sh well_arrays.py library_run.py} {
        file copy [file join $root scripts $script] [file join $copy scripts $script]
    }
    file copy $stand_in [file join $copy decks flank.tcl]
    file mkdir [file join $copy tests cases hbt]
    file copy [file join $root tests cases hbt draw_cases.py] [file join $copy tests cases hbt draw_cases.py]
    foreach cell $cells {
        set source [file join $scratch_root cells good $cell.gds]
        if {[file exists $source]} {
            file copy $source [file join $copy build gds $cell.gds]
        }
    }
    set env(FLANK_DECKS_STUB) $stub
    set env(FLANK_DECKS_STATUS) $status_stub
    set output [file join $copy run.out]
    set status [run_status [list bash [file join $copy scripts decks.sh] -only CELLA.tap_cell_tap TAP CELLA {*}$cells] \
        $output $output.err]
    unset env(FLANK_DECKS_STUB) env(FLANK_DECKS_STATUS)
    set lines [split [string trim "[read_text $output][read_text $output.err]"] "\n"]
    puts "test_decks: $name: exit status $status, [lindex $lines end]"
    return [list $status $lines]
}

# List the cases: name, planted markers, planted statuses, cells, whether the stage passes and the lines it must print
#   CELLA.tap_cell_tap starts with the name of the cell CELLA alone, so a marker on one must never fall to the other.
set cells {CELLA TAP}
set cases [list \
    clean {} {} $cells 1 {{decks: well_tie.CELLA.tap_cell_tap: clean} {decks: template.TAP: clean} {decks: hbt_headroom.binmos: clean}
        {decks: PASS}} \
    array_member well_tie:CELLA.tap_cell_tap/TAP {} $cells 0 \
        {{decks: well_tie.CELLA.tap_cell_tap: 1 markers} {decks: device_class.CELLA.tap_cell_tap: clean}
            {decks: FAIL: 1 of 8 targets not clean}} \
    cell_alone template:CELLA {} $cells 0 \
        {{decks: template.CELLA: 1 markers} {decks: template.CELLA.tap_cell_tap: clean}} \
    array_itself template:CELLA.tap_cell_tap {} $cells 0 \
        {{decks: template.CELLA.tap_cell_tap: 1 markers} {decks: template.CELLA: clean}} \
    two_targets device_class:CELLA,device_class:TAP/CELLA {} $cells 0 \
        {{decks: device_class.CELLA: 1 markers} {decks: device_class.TAP: 1 markers}
            {decks: device_class.CELLA.tap_cell_tap: clean} {decks: FAIL: 2 of 8 targets not clean}} \
    binmos hbt_headroom:BINMOS {} $cells 0 \
        {{decks: hbt_headroom.binmos: 1 markers} {decks: device_class.CELLA: clean} {decks: FAIL: 1 of 8 targets not clean}} \
    binmos_cannot_judge {} hbt_headroom:2 $cells 0 \
        {{decks: hbt_headroom.binmos: cannot judge, exit status 2} {decks: FAIL: 1 of 4 runs could not be judged}} \
    stray device_class:NOPE {} $cells 0 {{decks: device_class.all: markers charged to no target: NOPE*}} \
    cannot_judge {} template:2 $cells 0 \
        {{decks: template.all: cannot judge, exit status 2} {decks: FAIL: 1 of 4 runs could not be judged}} \
    status_without_markers {} device_class:1 $cells 0 {{decks: device_class.all: exit status 1 with 0 markers}} \
    markers_without_status device_class:CELLA device_class:0 $cells 0 \
        {{decks: device_class.all: exit status 0 with 1 markers}} \
    missing_gds {} {} {CELLA TAP NONE} 0 {{*build/gds/NONE.gds is missing*}} \
]

# Run each case and judge its status and lines
foreach {name stub status_stub case_cells passes wanted} $cases {
    puts "test_decks: case $name"
    flush stdout
    lassign [run_case $name $stub $status_stub $case_cells] status lines
    set problems {}
    if {($status == 0) != $passes} {
        lappend problems "exit status $status, expected [expr {$passes ? 0 : {a failure}}]"
    }
    foreach line $wanted {
        if {[lsearch -glob $lines $line] < 0} {
            lappend problems "no output line matches '$line'"
        }
    }
    report_case decks $name $problems
}

# Remove the scratch folder
finish_test test_decks {} $scratch_root $start
