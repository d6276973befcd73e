# Floorplan abutment array tests

# Find the project, the builder and the Python that has KLayout
source [file join [file dirname [file normalize [info script]]] common.tcl]
set builder [file join $root tests floorplan_array.py]
set drawer [file join $root tests cases array_cases.py]
set python [require_env PYTHON_EXE array]
set scratch_root [file join $root build tests floorplan_array.[pid]]
file delete -force $scratch_root
file mkdir $scratch_root

# Count the top cell's instances and measure its abutment boxes
set reader {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
box = top.dbbox_per_layer(layout.layer(189, 4))
print(f"{top.child_instances()} instances, {box.width():.3f} um by {box.height():.3f} um")
}

# Run a Python script; returns its exit status and output lines
proc run_python {label arguments} {
    global python scratch_root
    set output [file join $scratch_root $label.out]
    set status [run_status [list $python {*}$arguments] $output $output.err]
    set lines [split [string trim "[read_text $output][read_text $output.err]"] "\n"]
    return [list $status $lines]
}

# Build one case's array; returns the list of problems
#   An empty pattern means the build must succeed with 15 instances over the
#   expected width; otherwise it must fail with a message matching the pattern.
proc check_case {name pattern} {
    global builder scratch_root
    set folder [file join $scratch_root cases $name]
    set out [file join $scratch_root $name.gds]
    lassign [run_python $name [list $builder $out [file join $folder BUFBD_FLOORPLAN.gds] \
        [file join $folder INV_X1.gds] [file join $folder TAP.gds]]] status lines
    puts "test_floorplan_array: exit status $status, [lindex $lines end]"
    set problems {}

    # Expect a refusal that says why, and no array
    if {$pattern ne ""} {
        if {$status == 0} {
            lappend problems "exit status 0, expected a failure"
        }
        if {![string match $pattern [lindex $lines end]]} {
            lappend problems "message '[lindex $lines end]' does not match '$pattern'"
        }
        if {[file exists $out]} {
            lappend problems "wrote $out all the same"
        }
        return $problems
    }

    # Expect three rows of TAP, two floorplans, INV_X1 and TAP, read back from the GDS
    if {$status != 0} {
        return [list "exit status $status, expected 0"]
    }
    lassign [run_python $name.read [list -c $::reader $out]] status lines
    set expected "15 instances, 24.000 um by 20.160 um"
    if {$status != 0 || [lindex $lines end] ne $expected} {
        lappend problems "the array holds '[lindex $lines end]', expected '$expected'"
    }
    return $problems
}

# Draw the cases
puts "test_floorplan_array: drawing the cases with tests/cases/array_cases.py"
flush stdout
lassign [run_python draw [list $drawer [file join $scratch_root cases]]] status lines
if {$status ne "0"} {
    puts "fail: array/draw: array_cases.py exited with status $status ([lindex $lines end])"
    file delete -force $scratch_root
    exit 1
}

# Run the cases
foreach {name pattern} {
    good {}
    no_boundary {floorplan_array: TAP has no prBoundary*}
    tall {floorplan_array: the cells differ in height*}
    wrong_name {floorplan_array: no cell INV_X1 among the inputs}
    missing {floorplan_array: cannot read *}
} {
    puts "test_floorplan_array: case $name"
    flush stdout
    if {[catch {check_case $name $pattern} problems]} {
        set problems [list "error: $problems"]
    }
    report_case array $name $problems
}

# Remove the scratch folder
file delete -force $scratch_root
