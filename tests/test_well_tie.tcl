# Well-tie deck tests

# Find the project, the deck, its harness and the case drawer
source [file join [file dirname [file normalize [info script]]] common.tcl]
require_env PDK_ROOT well_tie
set python [require_env PYTHON_EXE well_tie]
set harness [file join $root decks flank.tcl]
set deck [file join $root decks well_tie.lvs]
set supplies [file join $root decks supplies flank.tcl]
set case_dir [file join $root tests cases well_tie]
set stand_in [file join $case_dir stand_in.lvs]
set scratch_root [file join $root build tests well_tie.[pid]]
set gds_dir [file join $scratch_root gds]
set start [clock milliseconds]
set most_runs 4
file delete -force $scratch_root
file mkdir $scratch_root

# Require the built cells
require_built_gds well_tie {TAP INV_X1 BUF_X2 BUF_X3 BUFBD_X2}

# Draw the cases
draw_cases well_tie $python $case_dir $gds_dir $scratch_root

# List the deck cases: name, exit status, the categories it must print and no other, and a check on its markers
#   A marker check is count N, right_of X or left_of X, where X is where the band cut is in the array,
#   names PATTERN, which every marker's text must match, or cells LIST, the placed cells that each
#   printed category must be charged to.
set deck_cases {
    floating_well                1 floating_well          {}
    floating_well_twin           0 {}                     {}
    floating_substrate           1 floating_substrate     {cells {BUF_X2 TAP}}
    floating_substrate_twin      0 {}                     {}
    waiver_misplaced             1 waiver_misplaced       {}
    waiver_misplaced_twin        0 {}                     {}
    waiver_not_body_drive        1 waiver_not_body_drive  {}
    waiver_not_body_drive_twin   0 {}                     {}
    band_cut_tap_cell_end        1 floating_well          {right_of 2.62}
    band_cut_end_cell_tap        1 floating_well          {left_of 3.30}
    band_cut_tap_cell_tap        0 {}                     {}
    waiver_renamed_cell          1 waiver_misplaced       {}
    waiver_in_top                1 waiver_misplaced       {}
    waiver_off_island            1 waiver_misplaced       {}
    waiver_touching_island       1 {floating_well waiver_misplaced} {}
    body_drive_clean             0 {}                     {}
    body_drive_nmos              1 waiver_not_body_drive  {}
    body_drive_other_gate        1 waiver_not_body_drive  {}
    body_drive_tp_on_vdd         1 waiver_not_body_drive  {}
    labelled_ntap                0 {}                     {}
    labelled_ptap                0 {}                     {}
    isolated_pwell               1 floating_substrate     {count 2}
    isolated_pwell_tied          0 {}                     {}
    pin_wired                    0 {}                     {}
    stand_in_clean               0 {}                     {}
    wrong_rail                   1 wrong_rail             {names {*tied to VLO (3.29 V)*on net VDD (3.3 V)}}
    wrong_rail_equal             0 {}                     {}
    wrong_rail_supply_highest    1 wrong_rail             {names {*tied to VLO (3.29 V)*on net VDD (3.3 V)}}
    wrong_rail_port              1 wrong_rail             {names {*tied to VDD (3.3 V)*on net Y*(0 to 3.4 V)}}
    wrong_rail_two_rails         1 wrong_rail             {names {*tied to VLO (3.29 V)*}}
    wrong_rail_two_rails_swapped 1 wrong_rail             {names {*tied to VLO (3.29 V)*}}
    wrong_rail_dpantenna         1 wrong_rail             {names {*tied to VCORE (1.2 V) holds P+ diffusion on net P (0 to 3.3 V)}}
    wrong_rail_channel           1 wrong_rail             {names {*tied to VCORE (1.2 V) holds P+ diffusion on net * (1.2 to 3.3 V)}}
    merged_band                  1 {floating_well floating_substrate} {cells {BUF_X2 BUF_X3 INV_X1}}
    two_tops_tapped              0 {}                     {}
    two_tops_bare                1 {floating_well floating_substrate} {cells INV_X1}
    heat_resistor                0 {}                     {}
    heat_no_resistor             1 waiver_misplaced       {count 2}
    heat_over_island             1 floating_well          {cells RPPD_CELL}
    library_apart                1 {floating_well floating_substrate} {cells INV_X1}
}

# Judge two top cells of one GDS side by side, each under its own report
set own_tops {two_tops_tapped {two_tops TAPPED} two_tops_bare {two_tops BARE}
    library_apart {library_apart FLANK_LIBRARY}}

# Give the wrong-rail cases their own supplies
#   Each case has a GDS of its own, because the harness names a report after the GDS and the deck.
set own_supplies {}
foreach name {wrong_rail wrong_rail_equal wrong_rail_supply_highest wrong_rail_port
        wrong_rail_two_rails wrong_rail_two_rails_swapped wrong_rail_dpantenna wrong_rail_channel} {
    dict set own_supplies $name [file join $case_dir supplies $name.tcl]
}

# List the refusals: name, deck, GDS, top cell, supplies file and what the cannot-judge line must say
#   The stand-in deck never reads the GDS, so in missing_top_quiet_deck only the harness can notice
#   that the top cell is missing. WELL_ARR is the start of a cell's name, and truncated.gds is the
#   first half of a GDS, with no ENDLIB record.
set missing [file join $scratch_root missing]
set truncated [file join $scratch_root truncated.gds]
set handle [open [file join $gds_dir floating_well_twin.gds] rb]
set bytes [read $handle]
close $handle
set handle [open $truncated wb]
puts -nonewline $handle [string range $bytes 0 [expr {[string length $bytes] / 2}]]
close $handle
set refusals [list \
    no_top_labels $deck "" WELL_ARRAY $supplies {*has no top-level label VDD*} \
    no_vss_label $deck "" WELL_ARRAY $supplies {*has no top-level label VSS*} \
    dropped_pin $deck "" WELL_ARRAY $supplies {*pin A of INV_X1 at (1.44, 2.94) has no top-level label or wiring*} \
    pin_in_array_member $deck "" WELL_ARRAY $supplies {*pin ? of INV_X1 at (3.* has no top-level label or wiring*} \
    label_off_conductor $deck "" WELL_ARRAY $supplies {*label STRAY of WELL_ARRAY at (0.48, 4.0) lies on no conductor*} \
    missing_gds $deck $missing.gds WELL_ARRAY $supplies "*cannot read the GDS $missing.gds" \
    garbled_gds $deck "" WELL_ARRAY $supplies {*garbled_gds.gds is no GDS stream*} \
    missing_deck $missing.lvs "" WELL_ARRAY $supplies "*cannot read the deck $missing.lvs" \
    missing_supplies $deck "" WELL_ARRAY $missing.tcl "*cannot read the supplies file $missing.tcl" \
    garbled_supplies $deck "" WELL_ARRAY [file join $case_dir supplies garbled.tcl] \
        {*garbled.tcl line 4: cannot read 'supply VSS zero'*} \
    supply_twice $deck "" WELL_ARRAY [file join $case_dir supplies twice.tcl] \
        {*twice.tcl line 5: supply VDD is named twice*} \
    no_supply $deck "" WELL_ARRAY [file join $case_dir supplies none.tcl] {*none.tcl names no supply*} \
    missing_top $deck "" NOPE $supplies {*has no cell NOPE*} \
    top_prefix $deck "" WELL_ARR $supplies {*has no cell WELL_ARR} \
    truncated_gds $deck $truncated WELL_ARRAY $supplies "*$truncated is no GDS stream (no ENDLIB record)" \
    missing_top_quiet_deck $stand_in "" NOPE $supplies {*NOPE*} \
    deck_error $stand_in "" WELL_ARRAY $supplies {*KLayout stopped: ERROR*stand_in: deliberate failure*} \
    deck_unfinished $stand_in "" WELL_ARRAY $supplies {*the deck did not run to its end*} \
    deck_no_report $stand_in "" WELL_ARRAY $supplies {*the deck wrote no report*} \
    report_garbled $stand_in "" WELL_ARRAY $supplies {*cannot parse the report*} \
    report_missing_category $stand_in "" WELL_ARRAY $supplies {*category second is missing from the report*} \
    report_undeclared_category $stand_in "" WELL_ARRAY $supplies {*has the undeclared category 'stray'*} \
    report_no_box $stand_in "" WELL_ARRAY $supplies {*(first) has no box*} \
    klayout_status $stand_in "" WELL_ARRAY $supplies {*klayout exited with status 3*} \
    library_touching $deck "" FLANK_LIBRARY $supplies {*placed cells of the library run FLANK_LIBRARY touch or overlap*} \
]

# Queue a harness run under its report's stem
proc queue_harness {name arguments judge} {
    global runs harness
    lassign $arguments case_deck gds top
    lappend runs $name [list [info nameofexecutable] $harness {*}$arguments] [report_stem $case_deck $gds $top] $judge
}

# Name the cases that keep their own runs, and why
#   Every other deck case is placed in one library GDS and judged in one run.
#   The waiver rule reads the name BUFBD_X2, so the batch holds only the built
#   BUFBD_X2, and a case with a BUFBD_X2 of its own runs alone.
set alone {}
foreach name {stand_in_clean} {
    dict set alone $name "runs the stand-in deck"
}
foreach name [dict keys $own_supplies] {
    dict set alone $name "takes a supplies file of its own"
}
foreach name {two_tops_tapped two_tops_bare} {
    dict set alone $name "judges one of two top cells of its GDS"
}
foreach name {library_apart} {
    dict set alone $name "is a library run itself"
}
foreach name {waiver_not_body_drive waiver_off_island waiver_touching_island body_drive_clean body_drive_nmos
        body_drive_other_gate body_drive_tp_on_vdd} {
    dict set alone $name "holds a BUFBD_X2 of its own, a name that the waiver rule reads"
}

# Queue the batch, then every case that runs alone; the clean stand-in runs its own deck
set runs {}
set batch_cases {}
set batch_judges {}
foreach {name expected categories check} $deck_cases {
    if {[dict exists $alone $name]} {
        continue
    }
    lappend batch_cases $name [file join $gds_dir $name.gds] WELL_ARRAY
    dict set batch_judges $name [list judge_markers $expected $categories $check]
}
set batch_gds [file join $scratch_root batch.gds]
set origins [build_batch well_tie $python $batch_gds $batch_cases BUFBD_X2]
set tops [dict map {name origin} $origins {set origin WELL_ARRAY}]
queue_harness batch [list $deck $batch_gds FLANK_LIBRARY $supplies] \
    [list judge_batch test_well_tie well_tie $origins $tops $batch_judges]
foreach {name expected categories check} $deck_cases {
    if {![dict exists $alone $name]} {
        continue
    }
    puts "test_well_tie: $name runs alone: it [dict get $alone $name]"
    set case_deck [expr {$name eq "stand_in_clean" ? $stand_in : $deck}]
    set run_supplies [expr {[dict exists $own_supplies $name] ? [dict get $own_supplies $name] : $supplies}]
    lassign [expr {[dict exists $own_tops $name] ? [dict get $own_tops $name] : [list $name WELL_ARRAY]}] \
        case_gds case_top
    queue_harness $name [list $case_deck [file join $gds_dir $case_gds.gds] $case_top $run_supplies] \
        [list judge_markers $expected $categories $check]
}
foreach {name case_deck gds top case_supplies pattern} $refusals {
    if {$gds eq ""} {
        set gds [file join $gds_dir $name.gds]
    }
    queue_harness $name [list $case_deck $gds $top $case_supplies] [list judge_refusal $pattern]
}

# Judge a run that must finish with the given categories and nothing else
proc judge_markers {expected categories check status output} {
    set problems {}
    if {$status != $expected} {
        lappend problems "exit status $status, expected $expected"
    }
    set found [marker_fields $output]
    set printed [lsort -unique [lmap marker $found {lindex $marker 0}]]
    if {$printed ne [lsort $categories]} {
        lappend problems "printed categories {$printed}, expected {$categories}"
    }
    lassign $check kind value
    switch -- $kind {
        count {
            if {[llength $found] != $value} {
                lappend problems "[llength $found] markers, expected $value"
            }
        }
        names {
            foreach marker $found {
                if {![string match $value [lindex $marker 4]]} {
                    lappend problems "marker '[lindex $marker 4]' does not match '$value'"
                }
            }
        }
        cells {
            foreach category $printed {
                set charged [lsort -unique [lmap marker $found {
                    if {[lindex $marker 0] ne $category} continue
                    lindex $marker 1
                }]]
                if {$charged ne [lsort $value]} {
                    lappend problems "$category is charged to {$charged}, expected {[lsort $value]}"
                }
            }
        }
        right_of - left_of {
            foreach marker $found {
                set x [lindex $marker 2]
                if {($kind eq "right_of") != ($x > $value)} {
                    lappend problems "marker at x = $x is not [string map {_ { }} $kind] the cut at $value"
                }
            }
        }
    }
    if {$status == 2} {
        lappend problems "cannot judge: [cannot_judge_line $output]"
    }
    return $problems
}

# Run the harness cases, a few at a time
run_queued test_well_tie well_tie $runs $most_runs

# Run the array builder on TAP and INV_X1
set builder [file join $root scripts well_arrays.py]
set cells [lmap cell {TAP INV_X1} {file join $root build gds $cell.gds}]

# Run the builder into a folder of the case's name; returns its status and last message
proc run_builder {name arguments} {
    global python builder scratch_root
    set output [file join $scratch_root $name.out]
    return [run_said [list $python $builder [file join $scratch_root $name] {*}$arguments] \
        $output $output.err "well_arrays: *" "test_well_tie: $name"]
}

# Refuse a missing input GDS, a missing TAP cell and a GDS with two top cells
set two_tops [file join $gds_dir two_top_cells.gds]
foreach {name arguments pattern} [list \
    builder_missing_gds [list TAP INV_X1 {*}$cells $missing.gds] "*cannot read $missing.gds*" \
    builder_missing_tap [list TAP INV_X1 [lindex $cells 1]] {*no tap cell TAP among the inputs*} \
    builder_two_top_cells [list TAP INV_X1 $two_tops [lindex $cells 1]] "*$two_tops has no single top cell*" \
] {
    lassign [run_builder $name $arguments] status said
    report_case well_tie $name [expect_refusal $status $said $pattern]
}

# Read the top-level pin labels of written arrays
#   Prints one line per array: its file name, then NAME@X,Y for each label
#   that is not a supply, sorted, and the count of supply labels.
set label_reader {
import sys
import klayout.db as db
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    top = layout.cell("WELL_ARRAY")
    pins = []
    supplies = 0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            if shape.text.string in ("VDD", "VSS"):
                supplies += 1
            else:
                pins.append(f"{shape.text.string}@{shape.dtext.x:.2f},{shape.dtext.y:.2f}")
    print(path.split("/")[-1], " ".join(sorted(pins)), supplies)
}

# Lift every placed cell's pins under their own names, in both rows
puts "test_well_tie: case builder_labels"
set arrays [file join $scratch_root builder_labels]
lassign [run_builder builder_labels [list TAP INV_X1 {*}$cells]] status said
set expected_labels {
    INV_X1.tap_cell_tap.gds {A@1.44,2.94 A@1.44,-2.94 Y@2.40,2.94 Y@2.40,-2.94} 12
    INV_X1.tap_cell_tap.flipped.gds {A@2.40,2.94 A@2.40,-2.94 Y@1.44,2.94 Y@1.44,-2.94} 12
    INV_X1.end_cell_tap.gds {A@0.48,2.94 A@2.40,2.94 A@0.48,-2.94 A@2.40,-2.94
        Y@1.44,2.94 Y@3.36,2.94 Y@1.44,-2.94 Y@3.36,-2.94} 12
}
set problems {}
if {$status != 0} {
    lappend problems "well_arrays.py exited with status $status"
} else {
    set paths [lmap {file pins count} $expected_labels {file join $arrays $file}]
    set labels_out [file join $scratch_root labels.out]
    set status [run_status [list $python -c $label_reader {*}$paths] $labels_out $labels_out.err]
    set lines [split [string trim [read_text $labels_out]] "\n"]
    if {$status != 0 || [llength $lines] != [llength $paths]} {
        lappend problems "cannot read the arrays: [string trim [read_text $labels_out.err]]"
    } else {
        foreach {file pins count} $expected_labels line $lines {
            set found [lrange $line 1 end-1]
            set supplies_found [lindex $line end]
            puts "test_well_tie: $file: $found, $supplies_found supply labels"
            if {$found ne [lsort $pins]} {
                lappend problems "$file has pins {$found}, expected {[lsort $pins]}"
            }
            if {$supplies_found != $count} {
                lappend problems "$file has $supplies_found supply labels, expected $count"
            }
        }
    }
}
report_case well_tie builder_labels $problems

# Remove the scratch folder and the harness's reports
finish_test test_well_tie [lmap {name command stem judge} $runs {set stem}] $scratch_root $start
