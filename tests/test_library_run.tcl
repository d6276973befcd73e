# Library run tests

# Find the project, the harness, the builder and the kit's libraries
source [file join [file dirname [file normalize [info script]]] common.tcl]
set pdk_root [require_env PDK_ROOT library_run]
set python [require_env PYTHON_EXE library_run]
set harness [file join $root decks flank.tcl]
set builder [file join $root scripts library_run.py]
set template [file join $root decks template.tcl]
set refs [file join $pdk_root ihp-sg13g2 libs.ref]
set sources [dict create \
    build [file join $root build gds] \
    stdcell [file join $refs sg13g2_stdcell gds sg13g2_stdcell.gds] \
    io [file join $refs sg13g2_io gds sg13g2_io.gds]]
set scratch_root [file join $root build tests library_run.[pid]]
set start [clock milliseconds]
set most_runs 4
file delete -force $scratch_root
file mkdir $scratch_root

# Require the built cells
require_built_gds library_run {TAP INV_X1 BUFBD_X2 BUF_X3}

# List the libraries: name, supplies file, decks, then each cell and where it comes from
#   The core library mixes FLANK's cells (tapped TAP and BUFBD_X2, tapless INV_X1 and
#   BUF_X3) with tapped kit cells, which the 3.3 V supplies overstress; the IO library
#   holds a pad with c2p and the pad whose clamps carry the kit's HeatRes.
set libraries {
    core flank {well_tie device_class template} {
        TAP build INV_X1 build BUFBD_X2 build BUF_X3 build
        sg13g2_inv_1 stdcell sg13g2_nand2_1 stdcell sg13g2_dfrbp_1 stdcell
        sg13g2_tiehi stdcell sg13g2_decap_4 stdcell
    }
    io sg13g2_io {well_tie device_class} {
        sg13g2_IOPadOut4mA io sg13g2_IOPadAnalog io
    }
}

# Name the GDS that holds a cell judged alone
proc alone_gds {cell from} {
    global sources
    set path [dict get $sources $from]
    return [expr {$from eq "build" ? [file join $path $cell.gds] : $path}]
}

# Run the builder; returns its status and last message
proc run_builder {name arguments} {
    global python builder scratch_root
    set output [file join $scratch_root $name.out]
    return [run_said [list $python $builder {*}$arguments] $output $output.err "library_run: *" \
        "test_library_run: $name"]
}

# Build each library
set placed {}
foreach {library supplies decks cells} $libraries {
    set arguments [list [file join $scratch_root $library.gds]]
    foreach {cell from} $cells {
        lappend arguments [expr {$from eq "build" ? [alone_gds $cell $from] : "[dict get $sources $from]:$cell"}]
    }
    lassign [run_builder build_$library $arguments] status said
    set problems {}
    if {$status != 0} {
        lappend problems "library_run.py exited with status $status: $said"
    } else {
        # Read the origins, one line for every cell
        foreach line [split [read_text [file join $scratch_root $library.txt]] "\n"] {
            if {[regexp {^(\S+) (-?[0-9.]+) (-?[0-9.]+)$} $line -> cell x y]} {
                dict set placed $library $cell [list $x $y]
            } elseif {$line ne "" && ![string match "#*" $line]} {
                lappend problems "cannot read the origin line '$line'"
            }
        }
        set want [lsort [dict keys $cells]]
        set got [expr {[dict exists $placed $library] ? [lsort [dict keys [dict get $placed $library]]] : {}}]
        if {$got ne $want} {
            lappend problems "the origins name {$got}, expected {$want}"
        }
    }
    report_case library_run build_$library $problems
    if {[llength $problems] > 0} {
        exit 1
    }
}

# Keep a run's output for the comparison; a run that cannot be judged fails here
proc keep_output {key status output} {
    global outputs
    dict set outputs $key $output
    if {$status ni {0 1}} {
        return [list "exit status $status: [cannot_judge_line $output]"]
    }
    return {}
}

# Queue a harness run of one deck
proc queue_deck {name deck gds top supplies} {
    global runs harness template root
    set deck_path [file join $root decks $deck.[expr {$deck eq "template" ? "drc" : "lvs"}]]
    set options [expr {$deck eq "template" ? [list -template $template] : {}}]
    set supplies_path [file join $root decks supplies $supplies.tcl]
    lappend runs $name [list [info nameofexecutable] $harness {*}$options $deck_path $gds $top $supplies_path] \
        [report_stem $deck_path $gds $top] [list keep_output $name]
}

# Queue every library run first, as the longest, then every run of one cell alone
set runs {}
set outputs {}
foreach {library supplies decks cells} $libraries {
    foreach deck $decks {
        queue_deck $library.$deck.library $deck [file join $scratch_root $library.gds] FLANK_LIBRARY $supplies
    }
}
foreach {library supplies decks cells} $libraries {
    foreach deck $decks {
        foreach {cell from} $cells {
            queue_deck $library.$deck.$cell $deck [alone_gds $cell $from] $cell $supplies
        }
    }
}
run_queued test_library_run library_run $runs $most_runs

# Put a marker in a form that both runs share: its place less the cell's origin, then its category
# and text with unnamed nets and devices as $
proc marker_form {marker origin} {
    lassign $marker category cell x y text
    lassign $origin x0 y0
    return [list [expr {$x - $x0}] [expr {$y - $y0}] "$category [regsub -all {\$[0-9]+} $text {$}]"]
}

# Pair the markers of two runs; returns the problems
#   A pair has the same category and text and lies within 1.5 nm, because the
#   harness prints a centre to 1 nm and a centre may fall on a half.
proc pair_markers {alone charged} {
    set problems {}
    foreach marker $alone {
        lassign $marker x y said
        set index 0
        set found -1
        foreach other $charged {
            lassign $other other_x other_y other_said
            if {$said eq $other_said && abs($x - $other_x) <= 0.0015 && abs($y - $other_y) <= 0.0015} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            lappend problems [format "only alone: %s at (%.3f, %.3f)" $said $x $y]
        } else {
            set charged [lreplace $charged $found $found]
        }
    }
    foreach other $charged {
        lassign $other x y said
        lappend problems [format "only in the library: %s at (%.3f, %.3f)" $said $x $y]
    }
    return $problems
}

# Compare each cell's markers in the library run with those of its run alone
foreach {library supplies decks cells} $libraries {
    foreach deck $decks {
        set library_key $library.$deck.library
        if {![dict exists $outputs $library_key]} {
            continue
        }
        set in_library [marker_fields [dict get $outputs $library_key]]
        foreach {cell from} $cells {
            set name agree_$library.$deck.$cell
            if {![dict exists $outputs $library.$deck.$cell]} {
                report_case library_run $name [list "the run of $cell alone gave no output"]
                continue
            }
            set problems {}
            set alone {}
            foreach marker [marker_fields [dict get $outputs $library.$deck.$cell]] {
                if {[lindex $marker 1] ne $cell} {
                    lappend problems "the run of $cell alone charges a marker to [lindex $marker 1]"
                }
                lappend alone [marker_form $marker {0 0}]
            }
            set origin [dict get $placed $library $cell]
            set charged [lmap marker $in_library {
                if {[lindex $marker 1] ne $cell} continue
                marker_form $marker $origin
            }]
            puts "test_library_run: $deck on $cell: [llength $alone] markers alone, [llength $charged] in the library"
            lappend problems {*}[pair_markers $alone $charged]
            report_case library_run $name $problems
        }
    }
}

# Require the markers that the list was chosen for, in both runs
#   INV_X1 has no ptap1 of its own among tapped cells; the pads judged alone on
#   sg13g2_io.gds must not see the clamps' HeatRes as waivers.
proc categories_of {key cell} {
    global outputs
    if {![dict exists $outputs $key]} {
        return {}
    }
    return [lsort -unique [lmap marker [marker_fields [dict get $outputs $key]] {
        if {[lindex $marker 1] ne $cell} continue
        lindex $marker 0
    }]]
}
foreach {name key cell category wanted} {
    inv_floating_substrate_alone core.well_tie.INV_X1 INV_X1 floating_substrate 1
    inv_floating_substrate_library core.well_tie.library INV_X1 floating_substrate 1
    pad_no_waiver_alone io.well_tie.sg13g2_IOPadOut4mA sg13g2_IOPadOut4mA waiver_misplaced 0
    clamps_no_waiver_alone io.well_tie.sg13g2_IOPadAnalog sg13g2_IOPadAnalog waiver_misplaced 0
    clamps_no_waiver_library io.well_tie.library sg13g2_IOPadAnalog waiver_misplaced 0
} {
    set found [expr {$category in [categories_of $key $cell]}]
    set problems {}
    if {$found != $wanted} {
        lappend problems "$category [expr {$found ? "printed" : "not printed"}] for $cell in $key"
    }
    report_case library_run $name $problems
}

# Require the domain line of c2p to apply by pin name in the IO library run
#   The library's pads have no c2p_en or p2c, so only c2p is asked for.
set problems {}
set log [report_stem [file join $root decks device_class.lvs] [file join $scratch_root io.gds] FLANK_LIBRARY].log
if {![file isfile $log]} {
    lappend problems "no log $log"
} else {
    if {[string match "*domain line of c2p applies to no top-level label*" [read_text $log]]} {
        lappend problems "the domain line of c2p applies to no label of the library"
    }
}
report_case library_run io_domain_lines $problems

# Refuse a missing GDS, a missing cell, a cell given twice, a cell that two sources define and a garbled GDS
set missing [file join $scratch_root missing.gds]
set garbled [file join $scratch_root garbled.gds]
write_text $garbled "not a GDS file\n"
set copy [file join $scratch_root INV_X1_copy.gds]
file copy -force [alone_gds INV_X1 build] $copy
set stdcell [dict get $sources stdcell]
set out [file join $scratch_root refused.gds]
foreach {name arguments pattern} [list \
    builder_missing_gds [list $out $missing] "*cannot read $missing*" \
    builder_missing_cell [list $out $stdcell:sg13g2_inv_1,NOPE] "*has no cell NOPE*" \
    builder_no_cell [list $out $stdcell:] "*names no cell after the colon*" \
    builder_cell_twice [list $out $stdcell:sg13g2_inv_1 $stdcell:sg13g2_inv_1] "*cell sg13g2_inv_1 is given twice*" \
    builder_two_sources [list $out [alone_gds INV_X1 build] $copy] "*cell INV_X1 is in both*" \
    builder_garbled_gds [list $out $garbled] "*cannot read $garbled*" \
    builder_no_source [list $out] "" \
    builder_read_only [list $out --read=$stdcell] "*the sources and segments place no cell*" \
    builder_segment_missing [list $out --read=$stdcell --segment=S=sg13g2_inv_1,NOPE] \
        "*segment S names NOPE, which no source holds*" \
    builder_segment_garbled [list $out --read=$stdcell --segment=S] "*cannot read --segment=S;*" \
    builder_segment_clash [list $out --read=$stdcell --segment=sg13g2_inv_1=sg13g2_inv_1] \
        "*segment sg13g2_inv_1 has the name of a cell of the sources*" \
] {
    lassign [run_builder $name $arguments] status said
    if {$pattern eq ""} {
        report_case library_run $name [expr {$status == 0 ? [list "exit status 0, expected a failure"] : {}}]
    } else {
        report_case library_run $name [expect_refusal $status $said $pattern]
    }
}

# Abut two cells in a segment and place it alone
#   sg13g2_inv_1 is 1.44 um wide on its abutment box and its bounding box starts
#   at (-0.24, -0.22), so the segment's origin is (0.24, 0.22) and the second
#   cell's labels stand 1.44 um to the right of its own.
set segment_out [file join $scratch_root segment.gds]
lassign [run_builder builder_segment [list $segment_out --read=$stdcell --segment=S=sg13g2_inv_1,sg13g2_nand2_1]] status said
set problems {}
if {$status != 0} {
    lappend problems "exit status $status: $said"
} else {
    set lines [lsearch -all -inline -not -glob [split [string trim [read_text [file join $scratch_root segment.txt]]] "\n"] "#*"]
    if {$lines ne [list "S 0.240 0.220"]} {
        lappend problems "the origins are {$lines}, expected {S 0.240 0.220}"
    }
}
report_case library_run builder_segment $problems

# Remove the scratch folder and the harness's reports
finish_test test_library_run [lmap {name command stem judge} $runs {set stem}] $scratch_root $start
