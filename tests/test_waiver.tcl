# Waiver marker tests

# Find the project, the template and the Python that has KLayout
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root decks template.tcl]
set python [require_env PYTHON_EXE waiver]
set scratch_root [file join $root build tests waiver.[pid]]
file delete -force $scratch_root
file mkdir $scratch_root

# Compare the marker with the NWell islands, the NWell that stays below the top edge
#   Prints the marker's shape count, the island count and the area in which
#   marker and islands differ, in um2. With a fourth argument it first adds a
#   marker over the whole cell, writes that copy and judges the copy.
set reader {
import sys
import klayout.db as db
path, layer, datatype = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
marker_index = layout.layer(layer, datatype)
if len(sys.argv) > 4:
    top.shapes(marker_index).insert(top.bbox())
    layout.write(sys.argv[4])
marker = db.Region(top.begin_shapes_rec(marker_index)).merged()
height = top.dbbox_per_layer(layout.layer(189, 4)).height()
wells = db.Region(top.begin_shapes_rec(layout.layer(31, 0))).merged()
islands = db.Region([polygon for polygon in wells.each()
                     if polygon.bbox().top * layout.dbu < height - 1e-6])
difference = (marker ^ islands).area() * layout.dbu ** 2
print(f"{marker.count()} {islands.count()} {difference:.4f}")
}

# Judge one GDS; waived says whether its islands must carry the marker
proc check_gds {path waived {marked ""}} {
    global python reader template scratch_root
    if {![file isfile $path]} {
        return [list "no GDS at $path; run make first"]
    }
    set arguments [list -c $reader $path $template(waiver_layer) $template(waiver_datatype)]
    if {$marked ne ""} {
        lappend arguments $marked
    }
    set output [file join $scratch_root [file tail $path].out]
    set status [run_status [list $python {*}$arguments] $output $output.err]
    set said [string trim [read_text $output]]
    if {$status != 0 || ![regexp {^(\d+) (\d+) ([0-9.]+)$} $said -> markers islands difference]} {
        return [list "cannot read $path (exit status $status): [string trim [read_text $output.err]]"]
    }
    puts "test_waiver: [file tail $path]: $markers marker shapes, $islands islands, $difference um2 apart"
    if {$waived} {
        if {$islands == 0 || $markers == 0 || $difference > 0.0} {
            return [list "the marker ($markers shapes) does not cover exactly its $islands islands ($difference um2 apart)"]
        }
    } elseif {$markers > 0} {
        return [list "carries $markers marker shapes, and only BUFBD_X2 may"]
    }
    return {}
}

# Judge every cell that has a layout
set cells {}
foreach layout [lsort [glob -nocomplain -directory [file join $root cells] */*.mag]] {
    set cell [file rootname [file tail $layout]]
    if {$cell eq [file tail [file dirname $layout]]} {
        lappend cells $cell
    }
}
if {[llength $cells] == 0} {
    puts "fail: waiver/cells: no layout found in cells/"
}
foreach cell $cells {
    puts "test_waiver: cell $cell"
    flush stdout
    set problems [check_gds [file join $root build gds $cell.gds] [expr {$cell eq "BUFBD_X2"}]]
    report_case waiver $cell $problems
}

# Add a marker to INV_X1, which the check must refuse
puts "test_waiver: case INV_X1 with a marker"
set marked [file join $scratch_root INV_X1_marked.gds]
set problems [check_gds [file join $root build gds INV_X1.gds] 0 $marked]
if {![file isfile $marked]} {
    report_case waiver marked_copy [list "wrote no marked copy ($problems)"]
} elseif {![string match "carries 1 marker shapes*" [lindex $problems 0]]} {
    report_case waiver marked_copy [list "a marker on INV_X1 gave '$problems'"]
} else {
    report_case waiver marked_copy {}
}

# Remove the scratch folder
file delete -force $scratch_root
