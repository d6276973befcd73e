# Template deck tests

# Find the project, the deck, its harness and the case drawer
source [file join [file dirname [file normalize [info script]]] common.tcl]
require_env PDK_ROOT template_deck
set python [require_env PYTHON_EXE template_deck]
set harness [file join $root decks flank.tcl]
set deck [file join $root decks template.drc]
set well_tie_deck [file join $root decks well_tie.lvs]
set template_path [file join $root decks template.tcl]
set supplies [file join $root decks supplies flank.tcl]
set case_dir [file join $root tests cases template_deck]
set scratch_root [file join $root build tests template_deck.[pid]]
set gds_dir [file join $scratch_root gds]
set missing [file join $scratch_root missing]
set start [clock milliseconds]
set most_runs 4
file delete -force $scratch_root
file mkdir $scratch_root

# Require the built cells
require_built_gds template_deck {TAP INV_X1}

# Read the template values as the harness does
array set template [template_values $template_path template_deck]

# Draw the cases with the values they need, and copy the built cells beside them
draw_cases template_deck $python $case_dir $gds_dir $scratch_root {*}[template_settings $template_path template_deck]
foreach {cell name} {INV_X1 inv_x1 TAP tap} {
    file copy [file join $root build gds $cell.gds] [file join $gds_dir $name.gds]
}

# Write a copy of the template with one value changed, or without its line when the value is empty
#   Returns the copy's path; a name that is not set on exactly one line stops the test file.
proc template_copy {copy name value} {
    global template_path scratch_root
    set text [read_text $template_path]
    if {$value eq ""} {
        set count [regsub -line "^set template\\($name\\)\[^\n\]*\n" $text "" text]
    } else {
        set count [regsub -line "^(set template\\($name\\)\\s+)\\S+" $text "\\1$value" text]
    }
    if {$count != 1} {
        puts "fail: template_deck/template_copy: decks/template.tcl sets template($name) on $count lines, not 1"
        exit 1
    }
    set path [file join $scratch_root $copy.tcl]
    write_text $path $text
    return $path
}

# Make the template copies
set templates [dict create \
    default $template_path \
    no_nwell_line [template_copy no_nwell_line nwell_line ""] \
    not_number [template_copy not_number pin_width wide] \
    infinite [template_copy infinite pin_width Inf] \
    pin_tracks_half [template_copy pin_tracks_half pin_tracks 2.5] \
    rail_width_odd [template_copy rail_width_odd rail_width 0.441] \
    site_width_zero [template_copy site_width_zero site_width 0] \
    no_thkox_overhang [template_copy no_thkox_overhang thkox_overhang ""] \
    thick_oxide_row_two [template_copy thick_oxide_row_two thick_oxide_row 2] \
    thick_oxide_row_zero [template_copy thick_oxide_row_zero thick_oxide_row 0] \
    off_grid [template_copy off_grid pin_x_offset 0.0004] \
    trailing_point [template_copy trailing_point pin_x_offset 0.] \
    missing $missing.tcl \
    garbled [file join $scratch_root garbled.tcl] \
    twice [file join $scratch_root twice.tcl]]
write_text [dict get $templates garbled] "[read_text $template_path]\nset template(note) \{unclosed\n"
write_text [dict get $templates twice] "[read_text $template_path]\nset template(rail_width) 0.44\n"

# Give a length in um as the deck prints it
proc um {value} {
    return [format %.3f $value]
}

# Name the drawer's fault step and the width of its row cell in sites
set step 0.005
set sites 4
set up [format %+.3f $step]
set down [format %+.3f -$step]

# Match a marker of a lower edge off its line at one side edge
#   layer is NWell or pSD, sign the offset as printed.
proc off_line {layer side sign} {
    global template
    set category [dict get {NWell nwell_line pSD psd_line} $layer]
    set line [um $template([string tolower $category])]
    return "$category in ROW_CELL at * $layer lower edge at the $side side edge at y = * um, $sign um off the $layer line at $line um"
}

# Match a marker of a rail that meets a side edge from low to high
proc rail_at_side {supply side low high} {
    return "rail in ROW_CELL at * $supply rail at the $side side edge runs from y = [um $low] to [um $high] um, *"
}

# Give the x span of pin A moved by shift as the deck prints it
proc pin_span {shift} {
    global template
    set centre [expr {$template(pin_x_offset) + $template(site_width) + $shift}]
    return "[um [expr {$centre - $template(pin_width) / 2}]] to [um [expr {$centre + $template(pin_width) / 2}]]"
}

# Work out the cell's edges and the VDD rail's texts
set width [expr {$sites * $template(site_width)}]
set height $template(height)
set half_rail [expr {$template(rail_width) / 2}]
set vdd_wide_text "from y = [um [expr {$height - $half_rail - $step}]] to [um [expr {$height + $half_rail}]] um,\
    the template's from [um [expr {$height - $half_rail}]] to [um [expr {$height + $half_rail}]] um"
set short_tracks [expr {$template(pin_tracks) - 1}]

# List the deck cases: name, top cell, template copy, exit status, the categories it must print and no other,
# and checks on its markers
#   Checks: count N (markers in all), marker PATTERN (a marker line matches), cells {CATEGORY CELLS}
#   (the cells charged in a category), charged {CATEGORY CELL} (one of them), jog_named (each jog is
#   charged to a cell that its text names) and both_rows (jogs above and below VSS).
set deck_cases [list \
    clean ROW_CELL default 0 {} {} \
    inv_x1 INV_X1 default 0 {} {} \
    tap TAP default 0 {} {} \
    height_over ROW_CELL default 1 height \
        [list count 1 marker "height in ROW_CELL at * abutment box [um [expr {$height + $step}]] um high*"] \
    height_under ROW_CELL default 1 height \
        [list count 1 marker "height in ROW_CELL at * abutment box [um [expr {$height - $step}]] um high*"] \
    width_over ROW_CELL default 1 width \
        [list count 1 marker "width in ROW_CELL at * abutment box [um [expr {$width + $step}]] um wide*"] \
    width_under ROW_CELL default 1 width \
        [list count 1 marker "width in ROW_CELL at * abutment box [um [expr {$width - $step}]] um wide*"] \
    rail_vss_narrow ROW_CELL default 1 rail {count 1 marker {rail in ROW_CELL at * part of the VSS rail *}} \
    rail_vss_wide ROW_CELL default 1 rail [list count 2 \
        marker [rail_at_side VSS left -$half_rail [expr {$half_rail + $step}]] \
        marker [rail_at_side VSS right -$half_rail [expr {$half_rail + $step}]]] \
    rail_vss_up ROW_CELL default 1 rail {count 1 marker {rail in ROW_CELL at * part of the VSS rail *}} \
    rail_vss_down ROW_CELL default 1 rail {count 1 marker {rail in ROW_CELL at * part of the VSS rail *}} \
    rail_vss_short_left ROW_CELL default 1 rail \
        [list count 1 marker "rail in ROW_CELL at * part of the VSS rail * x [um 0] to [um $step] um"] \
    rail_vss_short_right ROW_CELL default 1 rail \
        [list count 1 marker "rail in ROW_CELL at * part of the VSS rail * x [um [expr {$width - $step}]] to [um $width] um"] \
    rail_vdd_narrow ROW_CELL default 1 rail {count 1 marker {rail in ROW_CELL at * part of the VDD rail *}} \
    rail_vdd_wide ROW_CELL default 1 rail [list count 2 \
        marker "rail in ROW_CELL at * VDD rail at the left side edge runs $vdd_wide_text" \
        marker "rail in ROW_CELL at * VDD rail at the right side edge runs $vdd_wide_text"] \
    rail_vdd_up ROW_CELL default 1 rail {count 1 marker {rail in ROW_CELL at * part of the VDD rail *}} \
    rail_vdd_down ROW_CELL default 1 rail {count 1 marker {rail in ROW_CELL at * part of the VDD rail *}} \
    rail_vdd_short_left ROW_CELL default 1 rail \
        [list count 1 marker "rail in ROW_CELL at * part of the VDD rail * x [um 0] to [um $step] um"] \
    rail_vdd_short_right ROW_CELL default 1 rail \
        [list count 1 marker "rail in ROW_CELL at * part of the VDD rail * x [um [expr {$width - $step}]] to [um $width] um"] \
    pin_left ROW_CELL default 1 pin_track [list count 1 \
        marker "pin_track in ROW_CELL at * pin at x [pin_span -$step], y * um: its centre lies on no inner site edge"] \
    pin_right ROW_CELL default 1 pin_track [list count 1 \
        marker "pin_track in ROW_CELL at * pin at x [pin_span $step], y * um: its centre lies on no inner site edge"] \
    pin_up ROW_CELL default 1 pin_track {count 1 marker {pin_track in ROW_CELL at * off the * um Metal1 track grid}} \
    pin_down ROW_CELL default 1 pin_track {count 1 marker {pin_track in ROW_CELL at * off the * um Metal1 track grid}} \
    pin_narrow ROW_CELL default 1 pin_track [list count 1 marker "pin_track in ROW_CELL at * is\
        [um [expr {$template(pin_width) - $step}]] um wide, narrower than [um $template(pin_width)] um"] \
    pin_width_exact ROW_CELL default 0 {} {} \
    pin_on_side_edge ROW_CELL default 1 pin_track [list count 1 \
        marker "pin_track in ROW_CELL at * pin at x [pin_span -$template(site_width)], y * um: its centre lies on no inner site edge"] \
    pin_short_top ROW_CELL default 1 pin_track \
        [list marker "pin_track in ROW_CELL at * spans $short_tracks tracks with *, fewer than $template(pin_tracks)"] \
    pin_short_bottom ROW_CELL default 1 pin_track \
        [list marker "pin_track in ROW_CELL at * spans $short_tracks tracks with *, fewer than $template(pin_tracks)"] \
    pin_not_rectangle ROW_CELL default 1 pin_track {count 1 marker {pin_track in ROW_CELL at * is no rectangle}} \
    nwell_up ROW_CELL default 1 nwell_line \
        [list count 2 marker [off_line NWell left $up] marker [off_line NWell right $up]] \
    nwell_down ROW_CELL default 1 nwell_line \
        [list count 2 marker [off_line NWell left $down] marker [off_line NWell right $down]] \
    nwell_left_up ROW_CELL default 1 nwell_line [list count 1 marker [off_line NWell left $up]] \
    nwell_right_up ROW_CELL default 1 nwell_line [list count 1 marker [off_line NWell right $up]] \
    nwell_short_left ROW_CELL default 1 nwell_line {count 2
        marker {nwell_line in ROW_CELL at * NWell stops short of the * um overhang at the left side edge}
        marker {nwell_line in ROW_CELL at * NWell stops short of the * um overhang at the top edge}} \
    nwell_short_right ROW_CELL default 1 nwell_line {count 2
        marker {nwell_line in ROW_CELL at * NWell stops short of the * um overhang at the right side edge}
        marker {nwell_line in ROW_CELL at * NWell stops short of the * um overhang at the top edge}} \
    nwell_short_top ROW_CELL default 1 nwell_line \
        {marker {nwell_line in ROW_CELL at * NWell stops short of the * um overhang at the top edge}} \
    nwell_notch ROW_CELL default 0 {} {} \
    psd_up ROW_CELL default 1 psd_line [list count 2 marker [off_line pSD left $up] marker [off_line pSD right $up]] \
    psd_down ROW_CELL default 1 psd_line [list count 2 marker [off_line pSD left $down] marker [off_line pSD right $down]] \
    psd_left_up ROW_CELL default 1 psd_line [list count 1 marker [off_line pSD left $up]] \
    psd_left_down ROW_CELL default 1 psd_line [list count 1 marker [off_line pSD left $down]] \
    psd_right_up ROW_CELL default 1 psd_line [list count 1 marker [off_line pSD right $up]] \
    psd_right_down ROW_CELL default 1 psd_line [list count 1 marker [off_line pSD right $down]] \
    psd_ptap ROW_CELL default 0 {} {} \
    thkox_short_left ROW_CELL default 1 thkox_cover \
        [list count 1 marker "thkox_cover in ROW_CELL at * ThickGateOx leaves [um $step] by *"] \
    thkox_short_right ROW_CELL default 1 thkox_cover \
        [list count 1 marker "thkox_cover in ROW_CELL at * ThickGateOx leaves [um $step] by *"] \
    thkox_short_bottom ROW_CELL default 1 thkox_cover \
        [list count 1 marker "thkox_cover in ROW_CELL at * ThickGateOx leaves * by [um $step] um *"] \
    thkox_short_top ROW_CELL default 1 thkox_cover \
        [list count 1 marker "thkox_cover in ROW_CELL at * ThickGateOx leaves * by [um $step] um *"] \
    thkox_row_zero ROW_CELL thick_oxide_row_zero 0 {} {} \
    template_trailing_point ROW_CELL trailing_point 0 {} {} \
    tap_inv_tap ROW_ARRAY default 0 {} {} \
    tap_notch_tap ROW_ARRAY default 0 {} {} \
    inv_band_up ROW_ARRAY default 1 {nwell_line jog} [list cells {nwell_line INV_X1} jog_named {} \
        marker [string map {ROW_CELL INV_X1} [off_line NWell left $up]]] \
    inv_band_down ROW_ARRAY default 1 {nwell_line jog} [list cells {nwell_line INV_X1} jog_named {} \
        marker [string map {ROW_CELL INV_X1} [off_line NWell left $down]]] \
    inv_band_down_blame ROW_ARRAY default 1 {nwell_line jog} {charged {jog INV_X1}} \
    inv_band_up_rows ROW_ARRAY default 1 {nwell_line jog} {cells {nwell_line INV_X1} jog_named {} both_rows {}} \
    inv_band_down_rows ROW_ARRAY default 1 {nwell_line jog} {cells {nwell_line INV_X1} jog_named {} both_rows {}} \
    psd_pair_ab ROW_ARRAY default 1 {psd_line jog} [list cells {psd_line CELL_B} cells {jog {CELL_A CELL_B}} jog_named {} \
        marker "jog in * pSD lower edge steps [um $step] um at x = * where CELL_A and CELL_B at x = * abut"] \
    psd_pair_ba ROW_ARRAY default 1 {psd_line jog} [list cells {psd_line CELL_B} cells {jog {CELL_A CELL_B}} jog_named {} \
        marker "jog in * pSD lower edge steps [um $step] um at x = * where CELL_B and CELL_A at x = * abut"] \
    psd_top_step_tap ROW_ARRAY default 0 {} {} \
    psd_top_step_window ROW_ARRAY default 0 {} {} \
]

# List the refusals: name, deck, GDS case, top cell, template copy (none for no -template) and
# what the cannot-judge line must say
set refusals [list \
    template_no_nwell_line $deck template_no_nwell_line ROW_CELL no_nwell_line \
        {*KLayout stopped: ERROR*sets no template(nwell_line)*} \
    template_not_number $deck template_not_number ROW_CELL not_number \
        {*not_number.tcl sets template(pin_width) to 'wide', which is no finite number} \
    template_infinite $deck template_not_number ROW_CELL infinite \
        {*infinite.tcl sets template(pin_width) to 'Inf', which is no finite number} \
    no_abutment_box $deck no_abutment_box ROW_CELL default \
        {*KLayout stopped: ERROR*ROW_CELL has no abutment box (prBoundary, GDS 189/4)*} \
    boundary_not_box $deck boundary_not_box ROW_CELL default \
        {*KLayout stopped: ERROR*the abutment box of ROW_CELL is no single rectangle*} \
    template_pin_tracks_half $deck template_pin_tracks_half ROW_CELL pin_tracks_half \
        {*KLayout stopped: ERROR*template(pin_tracks) in * is 2.5, no whole number above 0*} \
    template_rail_width_odd $deck template_rail_width_odd ROW_CELL rail_width_odd \
        {*KLayout stopped: ERROR*template(rail_width) = 0.441 um is no even number of database units*} \
    template_site_width_zero $deck template_site_width_zero ROW_CELL site_width_zero \
        {*KLayout stopped: ERROR*template(site_width) is 0.0 um, not above 0*} \
    placed_no_abutment_box $deck placed_no_abutment_box ROW_ARRAY default \
        {*KLayout stopped: ERROR*ROW_CELL has no abutment box (prBoundary, GDS 189/4) (log *} \
    empty_top $deck empty_top EMPTY_TOP default \
        {*KLayout stopped: ERROR*EMPTY_TOP has no abutment box (prBoundary, GDS 189/4) and places no cell*} \
    thkox_overhang_removed $deck thkox_overhang_removed ROW_CELL no_thkox_overhang \
        {*KLayout stopped: ERROR*sets no template(thkox_overhang)*} \
    thick_oxide_row_two $deck thick_oxide_row_two ROW_CELL thick_oxide_row_two \
        {*KLayout stopped: ERROR*template(thick_oxide_row) in * is 2.0, neither 0 nor 1*} \
    length_off_grid $deck length_off_grid ROW_CELL off_grid \
        {*KLayout stopped: ERROR*template(pin_x_offset) = 0.0004 um is off the 0.001 um database grid*} \
    no_template_option $deck no_template_option ROW_CELL none \
        {*the deck * reads a template; give it with -template FILE} \
    template_to_well_tie $well_tie_deck template_to_well_tie ROW_CELL default \
        {*the deck * reads no template, yet -template * is given} \
    template_missing $deck template_missing ROW_CELL missing "*cannot read the template $missing.tcl" \
    template_garbled $deck template_garbled ROW_CELL garbled {*cannot read the template *garbled.tcl: *} \
    template_twice $deck template_garbled ROW_CELL twice {*twice.tcl sets template(rail_width) 2 times} \
    missing_gds $deck $missing.gds ROW_CELL default "*cannot read the GDS $missing.gds" \
]

# Queue a harness run under its report's stem
proc queue_harness {name case_deck gds top copy judge} {
    global runs harness supplies templates
    set options [expr {$copy eq "none" ? {} : [list -template [dict get $templates $copy]]}]
    lappend runs $name [list [info nameofexecutable] $harness {*}$options $case_deck $gds $top $supplies] \
        [report_stem $case_deck $gds $top] $judge
}

# Name the cases that keep their own runs, and why
#   Every other deck case is placed in one library GDS and judged in one run.
set alone {}
foreach {name top copy expected categories checks} $deck_cases {
    if {$copy ne "default"} {
        dict set alone $name "takes the template copy $copy"
    }
}
foreach name {pin_narrow pin_width_exact} {
    dict set alone $name "is drawn on a 0.5 nm database grid, and the batch on 1 nm"
}

# Queue the batch, then every case that runs alone
set runs {}
set batch_cases {}
set batch_judges {}
set tops {}
foreach {name top copy expected categories checks} $deck_cases {
    if {[dict exists $alone $name]} {
        continue
    }
    lappend batch_cases $name [file join $gds_dir $name.gds] $top
    dict set batch_judges $name [list judge_deck $expected $categories $checks]
    dict set tops $name $top
}
set batch_gds [file join $scratch_root batch.gds]
set origins [build_batch template_deck $python $batch_gds $batch_cases {}]
queue_harness batch $deck $batch_gds FLANK_LIBRARY default \
    [list judge_batch test_template_deck template_deck $origins $tops $batch_judges]
foreach {name top copy expected categories checks} $deck_cases {
    if {![dict exists $alone $name]} {
        continue
    }
    puts "test_template_deck: $name runs alone: it [dict get $alone $name]"
    queue_harness $name $deck [file join $gds_dir $name.gds] $top $copy [list judge_deck $expected $categories $checks]
}
foreach {name case_deck gds top copy pattern} $refusals {
    if {[file pathtype $gds] ne "absolute"} {
        set gds [file join $gds_dir $gds.gds]
    }
    queue_harness $name $case_deck $gds $top $copy [list judge_refusal $pattern]
}

# Read the marker lines of a harness run; returns a list of {category cell x y text line}
proc markers {output} {
    set found {}
    foreach line [split $output "\n"] {
        if {[regexp {^flank: ((\w+) in (\S+) at \(([-0-9.]+), ([-0-9.]+)\) (.*))$} $line -> said category cell x y text]} {
            lappend found [list $category $cell $x $y $text $said]
        }
    }
    return $found
}

# Judge a run that must finish with the given categories and nothing else
proc judge_deck {expected categories checks status output} {
    set problems {}
    if {$status != $expected} {
        lappend problems "exit status $status, expected $expected"
    }
    if {$status == 2} {
        return [lappend problems "cannot judge: [cannot_judge_line $output]"]
    }
    set found [markers $output]
    set printed [lsort -unique [lmap marker $found {lindex $marker 0}]]
    if {$printed ne [lsort $categories]} {
        lappend problems "printed categories {$printed}, expected {$categories}"
    }
    set jogs [lsearch -all -inline -index 0 $found jog]
    foreach {kind value} $checks {
        switch -- $kind {
            count {
                if {[llength $found] != $value} {
                    lappend problems "[llength $found] markers, expected $value"
                }
            }
            marker {
                if {[lsearch -glob [lmap marker $found {lindex $marker 5}] $value] < 0} {
                    lappend problems "no marker matches '$value'"
                }
            }
            cells {
                lassign $value category cells
                set charged [lsort -unique [lmap marker [lsearch -all -inline -index 0 $found $category] {lindex $marker 1}]]
                if {$charged ne [lsort $cells]} {
                    lappend problems "$category charged to {$charged}, expected {$cells}"
                }
            }
            charged {
                lassign $value category cell
                if {[lsearch -exact -index 1 [lsearch -all -inline -index 0 $found $category] $cell] < 0} {
                    lappend problems "no $category charged to $cell"
                }
            }
            jog_named {
                foreach marker $jogs {
                    lassign $marker category cell x y text
                    set named [lmap {all first second} [regexp -all -inline {(\S+) and (\S+) at x = } $text] {
                        list $first $second
                    }]
                    if {$cell ni [concat {*}$named]} {
                        lappend problems "jog charged to $cell at ($x, $y), which its text '$text' does not name"
                    }
                }
            }
            both_rows {
                set above 0
                set below 0
                foreach marker $jogs {
                    set y [lindex $marker 3]
                    incr above [expr {$y > 0}]
                    incr below [expr {$y < 0}]
                }
                if {$above == 0 || $below == 0} {
                    lappend problems "$above jogs above VSS and $below below, expected some in both rows"
                }
            }
            default {
                error "unknown check $kind"
            }
        }
    }
    return $problems
}

# Run every case, a few at a time
run_queued test_template_deck template_deck $runs $most_runs

# Remove the scratch folder and the harness's reports
finish_test test_template_deck [lmap {name command stem judge} $runs {set stem}] $scratch_root $start
