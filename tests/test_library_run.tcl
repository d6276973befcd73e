# Library run agreement tests

# Find the project, the harness, the builders, the case drawers and the kit's libraries
source [file join [file dirname [file normalize [info script]]] common.tcl]
set pdk_root [require_env PDK_ROOT library_run]
set python [require_env PYTHON_EXE library_run]
set harness [file join $root decks flank.tcl]
set builder [file join $root scripts library_run.py]
set template [file join $root decks template.tcl]
set refs [file join $pdk_root ihp-sg13g2 libs.ref]
set scratch_root [file join $root build tests library_run.[pid]]
set cases_root [file join $scratch_root cases]
set start [clock milliseconds]
set most_runs 4
file delete -force $scratch_root
file mkdir $scratch_root

# Require the built cells
require_built_gds library_run {TAP INV_X1 BUF_X2 BUF_X3 BUFBD_X2}

# Draw the deck tests' cases and the abutment arrays of INV_X1
draw_cases library_run_well_tie $python [file join $root tests cases well_tie] [file join $cases_root well_tie] $scratch_root
draw_cases library_run_device_class $python [file join $root tests cases device_class] \
    [file join $cases_root device_class] $scratch_root
draw_cases library_run_template $python [file join $root tests cases template_deck] \
    [file join $cases_root template_deck] $scratch_root {*}[template_settings $template library_run]
set status [run_status [list $python [file join $root scripts well_arrays.py] [file join $cases_root arrays] TAP INV_X1 \
    [file join $root build gds TAP.gds] [file join $root build gds INV_X1.gds]] \
    [file join $scratch_root arrays.out] [file join $scratch_root arrays.err]]
if {$status != 0} {
    puts "fail: library_run/arrays: well_arrays.py exited with status $status"
    exit 1
}

# Name where each target comes from: a built cell, a kit library or a case of a deck test
proc target_source {from name} {
    global root refs cases_root
    switch -- $from {
        build {return [list [file join $root build gds $name.gds] $name]}
        stdcell {return [list [file join $refs sg13g2_stdcell gds sg13g2_stdcell.gds] $name]}
        io {return [list [file join $refs sg13g2_io gds sg13g2_io.gds] $name]}
        array {return [list [file join $cases_root arrays $name.gds] WELL_ARRAY]}
        well_tie {return [list [file join $cases_root well_tie $name.gds] WELL_ARRAY]}
        device_class {return [list [file join $cases_root device_class $name.gds] DEVICE_CASE]}
        template_cell {return [list [file join $cases_root template_deck $name.gds] ROW_CELL]}
        template_array {return [list [file join $cases_root template_deck $name.gds] ROW_ARRAY]}
    }
    error "unknown source $from"
}

# List the libraries: name, supplies file, deck, then each target and where it comes from
#   At most twelve targets a deck. INV_X1 has no ptap1 of its own among tapped cells, the arrays and the
#   ROW_ARRAY case are groups whose own cells are charged, the pads are the kit's IO cells (sg13g2_IOPadAnalog
#   with the clamps' HeatRes), and between them every category that a deck test fires is fired here:
#   floating_well and floating_substrate (INV_X1), waiver_misplaced, waiver_not_body_drive, wrong_rail,
#   lv_overstress (sg13g2_inv_1), hv_short_channel, unranged_net (block_gate), height, pin_track,
#   nwell_line, psd_line and thkox_cover (sg13g2_inv_1), jog (inv_band_up), width and rail.
set libraries {
    core_well_tie decks/supplies/flank.tcl well_tie {
        TAP build
        INV_X1 build
        INV_X1.tap_cell_tap.flipped array
        waiver_misplaced well_tie
        waiver_not_body_drive well_tie
    }
    rail_well_tie tests/cases/well_tie/supplies/wrong_rail.tcl well_tie {
        wrong_rail well_tie
    }
    io_well_tie decks/supplies/sg13g2_io.tcl well_tie {
        sg13g2_IOPadOut4mA io
        sg13g2_IOPadAnalog io
    }
    core_device_class decks/supplies/flank.tcl device_class {
        INV_X1.tap_cell_tap.flipped array
        sg13g2_inv_1 stdcell
        hv_nmos_0595 device_class
        block_gate device_class
    }
    io_device_class decks/supplies/sg13g2_io.tcl device_class {
        sg13g2_IOPadOut4mA io
    }
    core_template decks/supplies/flank.tcl template {
        INV_X1.tap_cell_tap.flipped array
        sg13g2_inv_1 stdcell
        inv_band_up template_array
        width_over template_cell
        rail_vss_narrow template_cell
    }
}

# Run the builder; returns its status and last message
proc run_builder {name arguments} {
    global python builder scratch_root
    set output [file join $scratch_root $name.out]
    return [run_said [list $python $builder {*}$arguments] $output $output.err "library_run: *" \
        "test_library_run: $name"]
}

# Read a library's origins, one line for every target; returns the problems
proc read_origins {library targets status output} {
    global placed scratch_root
    if {$status != 0} {
        return [list "library_run.py exited with status $status: [string trim $output]"]
    }
    set problems {}
    foreach line [split [read_text [file join $scratch_root $library.txt]] "\n"] {
        if {[regexp {^(\S+) (-?[0-9.]+) (-?[0-9.]+)$} $line -> cell x y]} {
            dict set placed $library $cell [list $x $y]
        } elseif {$line ne "" && ![string match "#*" $line]} {
            lappend problems "cannot read the origin line '$line'"
        }
    }
    set want [lsort [lmap {name from} $targets {set name}]]
    set got [expr {[dict exists $placed $library] ? [lsort [dict keys [dict get $placed $library]]] : {}}]
    if {$got ne $want} {
        lappend problems "the origins name {$got}, expected {$want}"
    }
    return $problems
}

# Build every library, a few at a time: the kit's and built cells placed by name, every case or array under its own
#   The waiver rule reads the name BUFBD_X2, so the builder must not rename it.
set placed {}
set builds {}
foreach {library supplies deck targets} $libraries {
    set arguments [list [file join $scratch_root $library.gds] --fixed=BUFBD_X2]
    set kit {}
    foreach {name from} $targets {
        lassign [target_source $from $name] path top
        switch -- $from {
            build {lappend arguments $path}
            stdcell - io {dict lappend kit $path $name}
            default {lappend arguments --as=$name=$path:$top}
        }
    }
    dict for {path names} $kit {
        lappend arguments $path:[join $names ,]
    }
    lappend builds build_$library [list $python $builder {*}$arguments] "" [list read_origins $library $targets]
}
run_queued test_library_run library_run $builds $most_runs
foreach {library supplies deck targets} $libraries {
    if {![dict exists $placed $library]} {
        puts "fail: library_run/libraries: the library $library was not built"
        exit 1
    }
}

# Keep a run's output for the comparison; a run that cannot be judged fails here
proc keep_output {key status output} {
    global outputs statuses
    dict set outputs $key $output
    dict set statuses $key $status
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
    lappend runs $name [list [info nameofexecutable] $harness {*}$options $deck_path $gds $top [file join $root $supplies]] \
        [report_stem $deck_path $gds $top] [list keep_output $name]
}

# Queue every library run first, as the longest, then every run of one target alone
set runs {}
set outputs {}
set statuses {}
foreach {library supplies deck targets} $libraries {
    queue_deck $library.library $deck [file join $scratch_root $library.gds] FLANK_LIBRARY $supplies
}
foreach {library supplies deck targets} $libraries {
    foreach {name from} $targets {
        lassign [target_source $from $name] path top
        queue_deck $library.$name $deck $path $top $supplies
    }
}
run_queued test_library_run library_run $runs $most_runs

# Put a marker in a form that both runs share: its place, the cell charged, its category and its text
#   with unnamed nets and devices as $
proc marker_form {marker} {
    lassign $marker category cell x y text
    return [list $x $y "$category in $cell: [regsub -all {\$[0-9]+} $text {$}]"]
}

# Pair the markers of two runs; returns the problems
#   A pair has the same category, cell and text and lies within 1.5 nm, because
#   the harness prints a centre to 1 nm and a centre may fall on a half.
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

# Compare each target's markers in the library run with those of its run alone
#   split_batch turns the library's markers into the form of a run on the target alone.
set fired {}
foreach {library supplies deck targets} $libraries {
    set tops {}
    foreach {name from} $targets {
        dict set tops $name [lindex [target_source $from $name] 1]
    }
    set library_key $library.library
    if {![dict exists $outputs $library_key]} {
        continue
    }
    if {[catch {split_batch [dict get $statuses $library_key] [dict get $outputs $library_key] \
            [dict get $placed $library] $tops} split]} {
        report_case library_run $library_key.split [list "cannot split the library run: $split"]
        continue
    }
    foreach {name from} $targets {
        set key $library.$name
        if {![dict exists $outputs $key]} {
            report_case library_run agree_$key [list "the run of $name alone gave no output"]
            continue
        }
        set alone [lmap marker [marker_fields [dict get $outputs $key]] {marker_form $marker}]
        set charged [lmap marker [marker_fields [lindex [dict get $split $name] 1]] {marker_form $marker}]
        foreach marker [marker_fields [dict get $outputs $key]] {
            dict set fired $deck [lindex $marker 0] 1
        }
        puts "test_library_run: $deck on $name: [llength $alone] markers alone, [llength $charged] in the library"
        report_case library_run agree_$key [pair_markers $alone $charged]
    }
}

# Require every category that a deck test fires to fire in the runs alone
foreach {deck categories} {
    well_tie {floating_well floating_substrate waiver_misplaced waiver_not_body_drive wrong_rail}
    device_class {lv_overstress hv_short_channel unranged_net}
    template {height width rail pin_track nwell_line psd_line thkox_cover jog}
} {
    set missing [lmap category $categories {
        if {[dict exists $fired $deck $category]} continue
        set category
    }]
    report_case library_run categories_$deck [expr {[llength $missing] > 0 ? [list "no target fires {$missing}"] : {}}]
}

# Require the markers that the list was chosen for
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
    inv_floating_substrate_alone core_well_tie.INV_X1 INV_X1 floating_substrate 1
    inv_floating_substrate_library core_well_tie.library INV_X1 floating_substrate 1
    pad_no_waiver_alone io_well_tie.sg13g2_IOPadOut4mA sg13g2_IOPadOut4mA waiver_misplaced 0
    clamps_no_waiver_alone io_well_tie.sg13g2_IOPadAnalog sg13g2_IOPadAnalog waiver_misplaced 0
    clamps_no_waiver_library io_well_tie.library sg13g2_IOPadAnalog waiver_misplaced 0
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
set log [report_stem [file join $root decks device_class.lvs] [file join $scratch_root io_device_class.gds] FLANK_LIBRARY].log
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
file copy -force [lindex [target_source build INV_X1] 0] $copy
set stdcell [lindex [target_source stdcell sg13g2_inv_1] 0]
set out [file join $scratch_root refused.gds]
foreach {name arguments pattern} [list \
    builder_missing_gds [list $out $missing] "*cannot read $missing*" \
    builder_missing_cell [list $out $stdcell:sg13g2_inv_1,NOPE] "*has no cell NOPE*" \
    builder_no_cell [list $out $stdcell:] "*names no cell after the colon*" \
    builder_cell_twice [list $out $stdcell:sg13g2_inv_1 $stdcell:sg13g2_inv_1] "*cell sg13g2_inv_1 is given twice*" \
    builder_two_sources [list $out [lindex [target_source build INV_X1] 0] $copy] "*cell INV_X1 is in both*" \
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


# Refuse a garbled --as, a missing file or cell, a name that the library holds or takes for its top cell,
#   and a fixed cell with two contents
set wt_cases [file join $cases_root well_tie]
set twin [file join $wt_cases floating_well_twin.gds]
foreach {name arguments pattern} [list \
    builder_as_garbled [list $out --as=X] "*cannot read --as=X; expected --as=NAME=GDS:CELL*" \
    builder_as_missing_gds [list $out --as=X=$missing:WELL_ARRAY] "*cannot read $missing*" \
    builder_as_missing_cell [list $out --as=X=$twin:NOPE] "*has no cell NOPE*" \
    builder_as_name_clash [list $out [lindex [target_source build TAP] 0] --as=TAP=$twin:WELL_ARRAY] "*--as names TAP, which is already a cell*" \
    builder_as_top_name [list $out --as=FLANK_LIBRARY=$twin:WELL_ARRAY] "*--as names FLANK_LIBRARY, which is already a cell*" \
    builder_as_fixed_clash [list $out --fixed=BUFBD_X2 --as=A=[file join $wt_cases waiver_not_body_drive_twin.gds]:WELL_ARRAY \
        --as=B=[file join $wt_cases waiver_off_island.gds]:WELL_ARRAY] "*B holds a cell BUFBD_X2 that differs*BUFBD_X2 is fixed*" \
] {
    lassign [run_builder $name $arguments] status said
    report_case library_run $name [expect_refusal $status $said $pattern]
}

# Share a subcell of the same content and keep one of other content under a new name
#   floating_well_twin holds the built TAP and floating_well one without its ntap1, so
#   twin and also share TAP, and cut and cut_again share the renamed TAP$1.
set shared_out [file join $scratch_root shared.gds]
set cut [file join $wt_cases floating_well.gds]
lassign [run_builder builder_as_shared [list $shared_out --as=twin=$twin:WELL_ARRAY --as=cut=$cut:WELL_ARRAY \
    --as=also=$twin:WELL_ARRAY --as=cut_again=$cut:WELL_ARRAY]] status said
set problems {}
if {$status != 0} {
    lappend problems "exit status $status: $said"
} else {
    set reader {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for name in ("twin", "cut", "also", "cut_again"):
    print(name, " ".join(sorted(layout.cell(index).name for index in layout.cell(name).called_cells())))
}
    set listing [file join $scratch_root shared.list]
    if {[run_status [list $python -c $reader $shared_out] $listing $listing.err] != 0} {
        lappend problems "cannot read $shared_out: [string trim [read_text $listing.err]]"
    } else {
        set found [split [string trim [read_text $listing]] "\n"]
        set expected [list "twin INV_X1 TAP" {cut INV_X1 TAP$1} "also INV_X1 TAP" {cut_again INV_X1 TAP$1}]
        if {$found ne $expected} {
            lappend problems "the cases place {[join $found {; }]}, expected {[join $expected {; }]}"
        }
    }
}
report_case library_run builder_as_shared $problems

# Remove the scratch folder and the harness's reports
finish_test test_library_run [lmap {name command stem judge} $runs {set stem}] $scratch_root $start
