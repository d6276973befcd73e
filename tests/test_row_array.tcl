# Row array builder tests

# Find the project, the builder and the Python that has KLayout
source [file join [file dirname [file normalize [info script]]] common.tcl]
set builder [file join $root tests row_array.py]
set drawer [file join $root tests cases array_cases.py]
set python [require_env PYTHON_EXE array]
set scratch_root [file join $root build tests row_array.[pid]]
file delete -force $scratch_root
file mkdir $scratch_root

# Count the top cell's instances, measure its abutment boxes and count TAP
# cells that meet another TAP corner to corner across VDD
set reader {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
box = top.dbbox_per_layer(layout.layer(189, 4))
taps = [inst.dbbox() for inst in top.each_inst() if inst.cell.name == "TAP"]
height = 6.72
lower = [tap for tap in taps if abs(tap.bottom) < 1e-6]
upper = [tap for tap in taps if abs(tap.bottom - height) < 1e-6]
corners = sum(1 for below in lower for above in upper if abs(above.left - below.right) < 1e-6)
print(f"{top.child_instances()} instances, {box.width():.3f} um by {box.height():.3f} um, "
      f"{corners} TAP corners")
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
#   An empty pattern means the build must succeed; otherwise it must fail with
#   a message matching the pattern.
proc check_case {name files pattern} {
    global builder scratch_root
    set folder [file join $scratch_root cases $name]
    set out [file join $scratch_root $name.gds]
    set paths {}
    foreach file $files {
        lappend paths [file join $folder $file.gds]
    }
    lassign [run_python $name [list $builder $out TAP FILL {*}$paths]] status lines
    puts "test_row_array: exit status $status, [lindex $lines end]"
    set problems {}

    # Expect a refusal that says why, and no array
    if {$pattern ne ""} {
        set problems [expect_refusal $status [lindex $lines end] $pattern]
        if {[file exists $out]} {
            lappend problems "wrote $out all the same"
        }
        return $problems
    }

    # Expect five rows of TAP, CELLA, TAP, CELLA flipped and TAP, the third
    # shifted by two FILL cells and the fifth by twenty, read back from the GDS
    if {$status != 0} {
        return [list "exit status $status, expected 0"]
    }
    lassign [run_python $name.read [list -c $::reader $out]] status lines
    set expected "47 instances, 16.320 um by 33.600 um, 3 TAP corners"
    if {$status != 0 || [lindex $lines end] ne $expected} {
        lappend problems "the array holds '[lindex $lines end]', expected '$expected'"
    }
    return $problems
}

# Draw the cases
puts "test_row_array: drawing the cases with tests/cases/array_cases.py"
flush stdout
lassign [run_python draw [list $drawer [file join $scratch_root cases]]] status lines
if {$status ne "0"} {
    puts "fail: array/draw: array_cases.py exited with status $status ([lindex $lines end])"
    file delete -force $scratch_root
    exit 1
}

# Run the cases
set good {CELLA TAP FILL}
foreach {name files pattern} [list \
    good $good {} \
    no_boundary $good {row_array: TAP has no prBoundary*} \
    tall $good {row_array: the cells differ in height*} \
    no_tap $good {row_array: no cell TAP among the inputs} \
    odd_tap $good {row_array: TAP is no whole number of FILL cells wide} \
    no_logic {TAP FILL} {row_array: no cell to place between the TAP cells} \
    twice {CELLA TAP FILL CELLB} {row_array: cell CELLA is given twice} \
    missing {CELLA TAP FILL NONE} {row_array: cannot read */NONE.gds:*} \
    garbled $good {row_array: cannot read */CELLA.gds:*} \
] {
    puts "test_row_array: case $name"
    flush stdout
    if {[catch {check_case $name $files $pattern} problems]} {
        set problems [list "error: $problems"]
    }
    report_case array $name $problems
}

# Remove the scratch folder
file delete -force $scratch_root
