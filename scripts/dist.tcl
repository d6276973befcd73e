# FLANK release folder

# Write the release folder from the built views
#   tclsh scripts/dist.tcl ?-build DIR? OUT_DIR CELL...
# OUT_DIR is laid out as the kit lays out sg13g2_stdcell: gds/flank_hv.gds
# with every cell, lef/ with each cell's LEF and the site LEF, lib/ with the
# Liberty of each corner, verilog/flank_hv.v with every model,
# cdl/flank_hv.cdl from scripts/cdl.tcl, doc/cells.rst from
# scripts/cells_doc.tcl, and orfs/ with the files that FLANK
# lays over the kit's OpenROAD-flow-scripts platform, the row template and
# make_platform.tcl (scripts/platform.tcl), which makes the platform from
# them. DIR is the build folder, build/ by
# default. A missing view stops the run, named, before anything is written,
# and the folder is replaced only once it is whole.

set root [file normalize [file join [file dirname [info script]] ..]]
set library flank_hv
set corners {tt_3p30V_25C ss_3p00V_125C ff_3p60V_m40C}

proc fail {message} {
    puts "dist: FAIL: $message"
    exit 1
}

# Run a command, or stop with its output
proc run {what command} {
    if {[catch {exec {*}$command < /dev/null 2>@1} output]} {
        fail "$what failed: [string trim $output]"
    }
    return $output
}

# Read the arguments
set build [file join $root build]
if {[lindex $argv 0] eq "-build"} {
    set build [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/dist.tcl ?-build DIR? OUT_DIR CELL..."
}
set out [file normalize [lindex $argv 0]]
set cells [lrange $argv 1 end]
if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    fail "PYTHON_EXE is not set"
}

# Require every view before writing any
set views {}
foreach cell $cells {
    foreach {kind path} [list gds [file join $build gds $cell.gds] lef [file join $build lef $cell.lef] \
            verilog [file join $build verilog $cell.v]] {
        dict lappend views $kind $path
    }
}
dict lappend views lef [file join $build lef ${library}_site.lef]
foreach corner $corners {
    dict lappend views lib [file join $build lib ${library}_$corner.lib]
}
foreach path [glob -nocomplain -directory [file join $root block platform] *] {
    dict lappend views orfs $path
}
dict lappend views orfs [file join $root decks template.tcl] [file join $root scripts platform.tcl]
dict for {kind paths} $views {
    foreach path $paths {
        if {![file isfile $path] || [file size $path] == 0} {
            fail "the $kind view $path is missing; run make first"
        }
    }
}
puts "dist: writing [llength $cells] cells into $out"

# Write the folder beside its place
set part $out.part
file delete -force $part
foreach folder {gds lef lib verilog cdl orfs doc} {
    file mkdir [file join $part $folder]
}

# Merge the cells' GDS into one library, each cell a top cell
set merger {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
for path in sys.argv[2:]:
    source = db.Layout()
    source.read(path)
    for cell in source.each_cell():
        if layout.has_cell(cell.name):
            sys.exit(f"dist: cell {cell.name} of {path} is already in the library")
    layout.read(path)
layout.write(sys.argv[1])
print(f"dist: merged {len(sys.argv) - 2} GDS into {sys.argv[1]}")
}
puts [run "merging the GDS" [list $env(PYTHON_EXE) -c $merger [file join $part gds $library.gds] {*}[dict get $views gds]]]

# Copy the platform files, the template and the platform maker under its shipped name
foreach path [dict get $views orfs] {
    set name [expr {[file tail $path] eq "platform.tcl" ? "make_platform.tcl" : [file tail $path]}]
    file copy $path [file join $part orfs $name]
}

# Copy the LEF and Liberty, and join the Verilog models
foreach kind {lef lib} {
    foreach path [dict get $views $kind] {
        file copy $path [file join $part $kind]
    }
}
set text "// FLANK $library cells, Verilog models\n"
append text "// Joined by scripts/dist.tcl from the models that scripts/verilog.tcl writes; do not edit.\n"
foreach path [dict get $views verilog] {
    set handle [open $path r]
    append text "\n" [read $handle]
    close $handle
}
set handle [open [file join $part verilog $library.v] w]
puts -nonewline $handle $text
close $handle

# Write the CDL and check it against the schematics and the LEF
set cdl [file join $part cdl $library.cdl]
puts [run "writing the CDL" [list [info nameofexecutable] [file join $root scripts cdl.tcl] $cdl {*}$cells]]
puts [run "checking the CDL" [list [info nameofexecutable] [file join $root scripts cdl.tcl] -check $cdl \
    [file join $part lef] {*}$cells]]

# Write the cell table from the typical Liberty and the LEF
puts [run "writing the cell table" [list [info nameofexecutable] [file join $root scripts cells_doc.tcl] \
    [file join $part lib ${library}_tt_3p30V_25C.lib] [file join $part lef] [file join $part doc cells.rst]]]

# Replace the folder
file delete -force $out
file rename $part $out
puts "dist: wrote $out"
