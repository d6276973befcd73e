# Kit findings: the FLANK decks on sg13g2_stdcell and sg13g2_io

# Usage: tclsh scripts/kit_findings.tcl ?-check?
#   Builds one library run of each kit library, judges it with every deck that
#   applies, counts the markers per deck, category and placed cell, and writes
#   doc/kit_findings.rst. With -check it writes build/kit_findings/kit_findings.rst
#   instead and fails when its counts differ from the committed page. Any run
#   that cannot be judged, any line that it cannot read and any category that
#   fires without a note in scripts/kit_findings_notes.tcl stop it.
#   Exit status 0 means the page was written (and, with -check, agrees).

namespace eval kit_findings {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable most_runs 2
    variable runs_left 0
    variable outputs
}

# Stop with a message
proc kit_findings::fail {message} {
    error "kit_findings: $message"
}

# Read a whole file, or stop
proc kit_findings::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read the $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read each MACRO's SIZE from a LEF; returns a dict of cell to {width height}
proc kit_findings::lef_sizes {path} {
    set sizes {}
    set macro ""
    foreach line [split [read_text $path LEF] "\n"] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} {
            continue
        }
        if {$macro ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $line -> width height]} {
            dict set sizes $macro [list $width $height]
            set macro ""
        }
    }
    if {[dict size $sizes] == 0} {
        fail "$path gives no MACRO with a SIZE"
    }
    return $sizes
}

# Check that each cell's abutment box is as wide as its LEF says, so that a
# segment abutted on abutment boxes stands at the LEF's pitch
#   widths is a dict of cell to abutment-box width.
proc kit_findings::check_pitch {widths sizes} {
    dict for {cell width} $widths {
        if {![dict exists $sizes $cell]} {
            fail "the LEF has no MACRO $cell"
        }
        set lef_width [lindex [dict get $sizes $cell] 0]
        if {abs($width - $lef_width) > 1e-6} {
            fail "$cell is $width um wide on its abutment box but $lef_width um in the LEF"
        }
    }
}

# Name the cells that a GDS's gallery cell places, with their abutment-box widths
proc kit_findings::gallery_widths {python gds gallery} {
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
gallery = layout.cell(sys.argv[2])
if gallery is None:
    sys.exit(f"no cell {sys.argv[2]} in {sys.argv[1]}")
boundary = layout.layer(189, 4)
for index in sorted({instance.cell_index for instance in gallery.each_inst()}, key=lambda i: layout.cell(i).name):
    cell = layout.cell(index)
    box = cell.dbbox_per_layer(boundary)
    print(cell.name, "none" if box.empty() else f"{box.width():.3f}")
}
    if {[catch {exec $python -c $script $gds $gallery 2>@1} said]} {
        fail "cannot list the cells of $gallery in $gds: $said"
    }
    set widths {}
    foreach line [split [string trim $said] "\n"] {
        if {![regexp {^(\S+) ([0-9.]+)$} $line -> cell width]} {
            fail "cannot read the gallery line '$line' (a cell without an abutment box?)"
        }
        dict set widths $cell $width
    }
    if {[dict size $widths] == 0} {
        fail "$gallery in $gds places no cell"
    }
    return $widths
}

# Read a harness run's output; returns its markers as {category cell x y text}
#   Every line must be one that the harness prints, and the last one its verdict.
proc kit_findings::read_output {name status output} {
    if {$status ni {0 1}} {
        set said [lsearch -inline -glob [split $output "\n"] "flank: cannot judge:*"]
        fail "$name cannot be judged (exit status $status): $said"
    }
    set markers {}
    set verdict ""
    set count -1
    foreach line [split [string trim $output] "\n"] {
        if {[regexp {^flank: (\w+) in (\S+) at \(([-0-9.]+), ([-0-9.]+)\) ?(.*)$} $line -> category cell x y text]} {
            lappend markers [list $category $cell $x $y $text]
        } elseif {[regexp {^flank: \w+ found ([0-9]+) markers on } $line -> count]} {
            set verdict $line
        } elseif {[regexp {^flank: \w+ found nothing on } $line]} {
            set count 0
            set verdict $line
        } elseif {![regexp {^flank: (running \w+ on \S+ \(\S+\)|\w+ took [0-9.]+ s|domain line: .*)$} $line]} {
            fail "$name printed a line that cannot be read: '$line'"
        }
    }
    if {$verdict eq ""} {
        fail "$name printed no verdict line"
    }
    if {$count != [llength $markers]} {
        fail "$name says $count markers but prints [llength $markers]"
    }
    if {($status == 1) != ($count > 0)} {
        fail "$name exited with status $status but found $count markers"
    }

    # Charge a marker on a cell that a segment places to the segment, once
    #   The library run charges it to SEGMENT/CELL, and a region merged across
    #   the segment's cells to each of them with one box and one text.
    set charged {}
    foreach marker $markers {
        lset marker 1 [lindex [split [lindex $marker 1] /] 0]
        if {$marker ni $charged} {
            lappend charged $marker
        }
    }
    return $charged
}

# Read the counts that the HBT headroom deck prints in its log; returns {judged passed_over}
#   judged is the number of npn13G2 judged, passed_over a dict of each other
#   bipolar class to its count. The judged line must be there exactly once.
proc kit_findings::hbt_counts {log} {
    set judged {}
    set passed_over {}
    foreach line [split [read_text $log "HBT headroom log"] "\n"] {
        if {[regexp {^hbt_headroom: ([0-9]+) npn13G2 judged against [0-9.]+ V$} $line -> count]} {
            lappend judged $count
        } elseif {[regexp {^hbt_headroom: ([0-9]+) (\S+) not judged$} $line -> count class]} {
            dict set passed_over $class $count
        } elseif {[string match "hbt_headroom: *judged*" $line] && ![string match "*: not judged, because *" $line]} {
            fail "cannot read the line '$line' of $log"
        }
    }
    if {[llength $judged] != 1} {
        fail "$log gives [llength $judged] counts of npn13G2 judged, expected one"
    }
    return [list [lindex $judged 0] $passed_over]
}

# Count markers per cell and category; returns a dict cell -> category -> count
proc kit_findings::count_markers {markers} {
    set counts {}
    foreach marker $markers {
        lassign $marker category cell
        dict update counts $cell per_cell {
            dict incr per_cell $category
        }
    }
    return $counts
}

# Run queued harness runs, most_runs at a time; fills outputs(name) and statuses(name)
proc kit_findings::run_all {runs} {
    variable most_runs
    variable runs_left
    variable queue $runs
    variable running 0
    set runs_left [expr {[llength $runs] / 2}]
    while {$running < $most_runs && [start_next]} {}
    while {$runs_left > 0} {
        vwait [namespace current]::runs_left
    }
}

proc kit_findings::start_next {} {
    variable queue
    variable running
    if {[llength $queue] == 0} {
        return 0
    }
    set queue [lassign $queue name command]
    puts "kit_findings: running $name"
    flush stdout
    if {[catch {open |[list {*}$command < /dev/null 2>@1] r} pipe]} {
        # Count a run that cannot start as ended, with a status that read_output refuses
        variable statuses
        variable outputs
        variable runs_left
        set statuses($name) "not started ($pipe)"
        set outputs($name) ""
        incr runs_left -1
        return [start_next]
    }
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list [namespace current]::collect $pipe $name]
    incr running
    return 1
}

proc kit_findings::collect {pipe name} {
    variable outputs
    variable statuses
    variable running
    variable runs_left
    append outputs($name) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error ($message)"}]
    }
    set statuses($name) $status
    variable out_dir
    set handle [open [file join $out_dir $name.out] w]
    puts -nonewline $handle $outputs($name)
    close $handle
    puts "kit_findings: $name: exit status $status, output in build/kit_findings/$name.out"
    flush stdout
    incr running -1
    start_next
    incr runs_left -1
}

# Fold a note's words into lines of at most 78 characters
proc kit_findings::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return [join $lines "\n"]
}

# Write a count with its noun, plural unless the count is one
proc kit_findings::count_of {count noun} {
    return "$count $noun[expr {$count == 1 ? "" : "s"}]"
}

# Describe a marker as a note's pattern reads it: the placed cell, a space and the marker's text
proc kit_findings::describe {marker} {
    lassign $marker category cell x y text
    return "$cell $text"
}

# Write one list-table; rows are lists of cells
proc kit_findings::table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths { }]" ""]
    foreach row [list $header {*}$rows] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    lappend lines ""
    return [join $lines "\n"]
}

# Write a section heading
proc kit_findings::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n"
}

# Find each pad's floating guard ring alone and in its two segments
#   counts is the well-tie deck's count per placed cell. Returns rows of
#   {pad alone filler vdd tie}, where each verdict is the floating_well count.
proc kit_findings::segment_rows {pads counts} {
    set rows {}
    foreach pad $pads {
        set row [list $pad]
        foreach placed [list $pad ${pad}__Filler4000 ${pad}__IOPadVdd] {
            lappend row [expr {[dict exists $counts $placed floating_well] ? [dict get $counts $placed floating_well] : 0}]
        }
        lassign $row - alone filler vdd
        set tie {}
        if {$alone > 0 && $filler == 0} {
            lappend tie sg13g2_Filler4000
        }
        if {$alone > 0 && $vdd == 0} {
            lappend tie sg13g2_IOPadVdd
        }
        lappend row [expr {$alone == 0 ? "tied alone" : ([llength $tie] ? [join $tie ", "] : "none")}]
        lappend rows $row
    }
    return $rows
}

# Write the page from the runs
#   libraries holds, per library, its title, the placed cells with their
#   origins, and, per deck, the markers; hbt_judged, per library, what
#   hbt_counts read from the HBT headroom deck's log.
proc kit_findings::write_page {run_line libraries notes pads hbt_judged} {
    set text {}
    append text ".. Generated by scripts/kit_findings.tcl (make kit-findings); do not edit.\n\n"
    append text [heading "Kit findings" =] "\n"
    append text "This page counts what the FLANK decks find in the kit's two libraries as\n"
    append text "they lie in \$PDK_ROOT. You rebuild it with ``make kit-findings``, and\n"
    append text "``make test`` fails when a run cannot be judged or when its counts differ\n"
    append text "from this page, never on a count. A finding here is reported, not\n"
    append text "required to be zero.\n\n"
    append text "$run_line\n\n"
    append text "Each library is judged in one KLayout run per deck (``scripts/library_run.py``,\n"
    append text "see ``doc/decks.rst``, \"Library runs\"), and a marker is charged to the placed\n"
    append text "cell under it. sg13g2_stdcell is judged with\n"
    append text "``decks/supplies/sg13g2_stdcell.tcl`` and, by the template deck, with\n"
    append text "``decks/template_sg13g2_stdcell.tcl``, whose values come from the kit's\n"
    append text "LEF files and the cells' GDS. sg13g2_io is judged with\n"
    append text "``decks/supplies/sg13g2_io.tcl``, whose domain lines quote the library's\n"
    append text "typical Liberty. The template deck does not judge the IO cells, which are no\n"
    append text "row cells. Every cell that the gallery cell places is judged alone by the\n"
    append text "well-tie, device-class and HBT headroom decks. Each pad is also judged by\n"
    append text "the well-tie deck in two segments of the kit's own abutment, abutted on\n"
    append text "their abutment boxes, which the run checks against the widths of the\n"
    append text "library's LEF: between two sg13g2_Filler4000 (``PAD__Filler4000``) and\n"
    append text "directly between two sg13g2_IOPadVdd (``PAD__IOPadVdd``). The segments are\n"
    append text "there for the ties of the pads' guard rings, which only the well-tie deck\n"
    append text "judges; the device-class and HBT headroom decks do not judge them, because\n"
    append text "a run of the device-class deck on the segments took 166 s of one core on\n"
    append text "2026-12-20, which with the other runs would take the stage, together with\n"
    append text "the study, past its 5-minute budget on two cores.\n\n"
    append text "A well or the substrate that an ntap1 or ptap1 device ties to a supply is held\n"
    append text "at that supply's voltage (``doc/decks.rst``, \"Net voltages\"). Before that rule,\n"
    append text "the page of commit 74abe86 listed 52 ``lv_overstress`` markers in 10 cells of\n"
    append text "sg13g2_io and 24 ``wrong_rail`` markers in 12 of its segments as a limit of the\n"
    append text "deck: the pads' diodes carried a pad's 0 to 3.3 V into the substrate that the\n"
    append text "ptap1 devices tie to iovss and vss, and on into the core-side nets. The run of\n"
    append text "2026-12-21 that first applied the rule found none of either, and every other\n"
    append text "count stayed as it was.\n\n"

    set fired {}
    foreach {library title origins decks} $libraries {
        set cells [dict keys $origins]
        if {$library eq "sg13g2_io"} {
            set alone_well_tie [dict get $decks well_tie]
        }
        append text [heading $title -] "\n"
        foreach {deck markers} $decks {
            set counts [count_markers $markers]
            set categories [lsort -unique [lmap marker $markers {lindex $marker 0}]]
            set name [expr {$deck eq "hbt_headroom" ? "HBT headroom deck" : "[string map {_ -} $deck] deck"}]
            append text [heading [string totitle $name 0 0] ~] "\n"
            if {$deck eq "hbt_headroom"} {
                if {![dict exists $hbt_judged $library]} {
                    fail "the HBT headroom deck's counts on $library are missing"
                }
                lassign [dict get $hbt_judged $library] judged passed_over
                append text "The HBT headroom deck judges [count_of $judged "npn13G2 transistor"] against the limit of\n"
                append text "``decks/hbt_headroom.tcl``"
                if {[dict size $passed_over] == 0} {
                    append text " and finds no npn13G2l, npn13G2v or pnpMPA.\n\n"
                } else {
                    append text ", and counts without judging them\n"
                    append text "[join [lmap {class count} $passed_over {count_of $count "$class transistor"}] {, }].\n\n"
                }
            }
            if {[llength $markers] == 0} {
                append text "The $name finds nothing in the [llength $cells] placed cells.\n\n"
                continue
            }
            set clean [llength [lmap cell $cells {if {[dict exists $counts $cell]} continue; set cell}]]
            append text "The $name gives [count_of [llength $markers] marker] in\n"
            append text "[expr {[llength $cells] - $clean}] of the [llength $cells] placed cells, and none in the\n"
            append text "other [count_of $clean cell].\n\n"

            # Count each category
            set rows {}
            foreach category $categories {
                set total 0
                set charged 0
                dict for {cell per_cell} $counts {
                    if {[dict exists $per_cell $category]} {
                        incr total [dict get $per_cell $category]
                        incr charged
                    }
                }
                lappend rows [list "``$category``" $total $charged]
                lappend fired [list $library $deck $category]
            }
            append text [table {30 15 15} {Category Markers Cells} $rows]
            append text "\n"

            # Count each cell that has a marker
            set rows {}
            foreach cell [lsort [dict keys $counts]] {
                set row [list $cell]
                foreach category $categories {
                    lappend row [expr {[dict exists $counts $cell $category] ? [dict get $counts $cell $category] : 0}]
                }
                lappend rows $row
            }
            set widths [concat 30 [lrepeat [llength $categories] 12]]
            append text [table $widths [concat Cell [lmap category $categories {string cat "``$category``"}]] $rows]
            append text "\n"

            # Give one example of each kind of each category and what it means
            foreach category $categories {
                set key [list $library $deck $category]
                if {![dict exists $notes $key]} {
                    fail "$deck on $library gives $category, which scripts/kit_findings_notes.tcl has no note for"
                }
                set left [lsort -index 1 [lmap marker $markers {
                    if {[lindex $marker 0] ne $category} continue
                    set marker
                }]]
                foreach {pattern kind note} [dict get $notes $key] {
                    if {$kind ni {hazard convention limit}} {
                        fail "the note for $key on $pattern is of kind '$kind', not hazard, convention or limit"
                    }
                    set mine [lmap marker $left {if {![string match $pattern [describe $marker]]} continue; set marker}]
                    set left [lmap marker $left {if {[string match $pattern [describe $marker]]} continue; set marker}]
                    if {[llength $mine] == 0} {
                        fail "the note for $key on $pattern matches no marker"
                    }
                    lassign [lindex $mine 0] - cell x y said
                    lassign [dict get $origins $cell] x0 y0
                    set reading [dict get {hazard "a hazard in the kit's cells" convention "a difference of convention"
                        limit "a limit of the deck"} $kind]
                    set charged [llength [lsort -unique [lmap marker $mine {lindex $marker 1}]]]
                    append text "``$category`` in [count_of $charged cell] ([count_of [llength $mine] marker]) is $reading.\n"
                    append text "For example, in $cell at\n"
                    append text [format "(%.3f, %.3f) in the cell's own coordinates:\n\n" [expr {$x - $x0}] [expr {$y - $y0}]]
                    append text ".. code-block:: text\n\n   $said\n\n"
                    append text "[wrap $note]\n\n"
                }
                if {[llength $left] > 0} {
                    fail "the notes for $key match no pattern of [lindex $left 0 1]"
                }
            }
        }
        if {$library eq "sg13g2_io_segments"} {
            set well_tie [concat [dict get $alone_well_tie] [dict get $decks well_tie]]
            append text [heading "Guard rings in the segments" ~] "\n"
            append text "The count of ``floating_well`` charged to each pad alone and to its two\n"
            append text "segments, and the neighbour that ties a ring which floats alone:\n\n"
            set rows [segment_rows $pads [count_markers $well_tie]]
            append text [table {30 10 16 16 28} {Pad Alone "Between Filler4000" "Between IOPadVdd" "Tie given by"} $rows]
            append text "\n"
        }
    }

    # Refuse a note for a category that no longer fires
    foreach key [dict keys $notes] {
        if {$key ni $fired} {
            fail "scripts/kit_findings_notes.tcl has a note for $key, which no longer fires"
        }
    }
    return $text
}

# Compare a written page with the committed one, leaving out the run line
#   Returns the lines that differ, each marked with the page that holds it.
proc kit_findings::compare {committed written} {
    set strip {{text} {
        lmap line [split $text "\n"] {
            if {[string match "These counts come from the run of *" $line]} continue
            set line
        }
    }}
    set old [apply $strip $committed]
    set new [apply $strip $written]
    set differ {}
    for {set index 0} {$index < max([llength $old], [llength $new])} {incr index} {
        set a [lindex $old $index]
        set b [lindex $new $index]
        if {$a ne $b} {
            lappend differ "line [expr {$index + 1}]: committed '$a', this run '$b'"
        }
    }
    return $differ
}

# Run everything
proc kit_findings::main {arguments} {
    variable root
    variable outputs
    variable statuses
    global env
    set check [expr {$arguments eq "-check"}]
    if {[llength $arguments] > 1 || ([llength $arguments] == 1 && !$check)} {
        fail "usage: tclsh scripts/kit_findings.tcl ?-check?"
    }
    foreach name {PDK_ROOT PYTHON_EXE} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set python $env(PYTHON_EXE)
    set refs [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref]
    set stdcell [file join $refs sg13g2_stdcell gds sg13g2_stdcell.gds]
    set io [file join $refs sg13g2_io gds sg13g2_io.gds]
    set io_lef [file join $refs sg13g2_io lef sg13g2_io.lef]
    variable out_dir
    set out [file join $root build kit_findings]
    set out_dir $out
    file delete -force $out
    file mkdir $out
    set start [clock milliseconds]
    source [file join $root scripts kit_findings_notes.tcl]

    # List the IO cells and check their widths against the LEF
    set widths [gallery_widths $python $io sg12g2_Gallery]
    check_pitch $widths [lef_sizes $io_lef]
    set io_cells [dict keys $widths]
    set pads [lsearch -all -inline -glob $io_cells sg13g2_IOPad*]
    foreach name {sg13g2_Filler4000 sg13g2_IOPadVdd} {
        if {$name ni $io_cells} {
            fail "the gallery places no $name for the segments"
        }
    }
    puts "kit_findings: sg13g2_io: [llength $io_cells] cells, [llength $pads] pads, widths as in the LEF"

    # Build the two library runs
    set segments {}
    foreach pad $pads {
        lappend segments --segment=${pad}__Filler4000=sg13g2_Filler4000,$pad,sg13g2_Filler4000
        lappend segments --segment=${pad}__IOPadVdd=sg13g2_IOPadVdd,$pad,sg13g2_IOPadVdd
    }
    set builder [file join $root scripts library_run.py]
    foreach {library arguments} [list sg13g2_stdcell [list $stdcell] sg13g2_io [list $io:[join $io_cells ,]] \
            sg13g2_io_segments [list --read=$io {*}$segments]] {
        if {[catch {exec $python $builder [file join $out $library.gds] {*}$arguments 2>@1} said]} {
            fail "cannot build the library run of $library: $said"
        }
        puts "kit_findings: [lindex [split [string trim $said] \n] end]"
    }

    # Judge each library with every deck that applies
    set harness [list [info nameofexecutable] [file join $root decks flank.tcl]]
    #   The longest run starts first, so that the others fill the second core.
    set decks {
        sg13g2_io_segments well_tie {decks/well_tie.lvs} sg13g2_io
        sg13g2_io device_class {decks/device_class.lvs} sg13g2_io
        sg13g2_io well_tie {decks/well_tie.lvs} sg13g2_io
        sg13g2_stdcell well_tie {decks/well_tie.lvs} sg13g2_stdcell
        sg13g2_stdcell device_class {decks/device_class.lvs} sg13g2_stdcell
        sg13g2_stdcell template {-template decks/template_sg13g2_stdcell.tcl decks/template.drc} sg13g2_stdcell
        sg13g2_io hbt_headroom {-limits decks/hbt_headroom.tcl decks/hbt_headroom.lvs} sg13g2_io
        sg13g2_stdcell hbt_headroom {-limits decks/hbt_headroom.tcl decks/hbt_headroom.lvs} sg13g2_stdcell
    }
    set runs {}
    foreach {library deck deck_arguments supplies} $decks {
        set deck_arguments [lmap argument $deck_arguments {
            expr {[string match decks/* $argument] ? [file join $root $argument] : $argument}
        }]
        lappend runs $library.$deck [list {*}$harness {*}$deck_arguments [file join $out $library.gds] \
            FLANK_LIBRARY [file join $root decks supplies $supplies.tcl]]
    }
    array unset outputs
    array unset statuses
    run_all $runs

    # Read every run before writing anything
    set libraries {}
    set hbt_judged {}
    foreach library {sg13g2_stdcell sg13g2_io sg13g2_io_segments} \
            title {"sg13g2_stdcell" "sg13g2_io" "sg13g2_io in segments"} {
        set origins {}
        foreach line [split [read_text [file join $out $library.txt] "cell list"] "\n"] {
            if {[regexp {^(\S+) (-?[0-9.]+) (-?[0-9.]+)$} $line -> cell x y]} {
                dict set origins $cell [list $x $y]
            } elseif {$line ne "" && ![string match "#*" $line]} {
                fail "cannot read the origin line '$line' of $library.txt"
            }
        }
        set library_decks {}
        foreach deck {well_tie device_class template hbt_headroom} {
            if {![info exists statuses($library.$deck)]} {
                continue
            }
            set markers [read_output $library.$deck $statuses($library.$deck) $outputs($library.$deck)]
            puts "kit_findings: $deck on $library: [llength $markers] markers"
            lappend library_decks $deck $markers
            if {$deck eq "hbt_headroom"} {
                set gds [file normalize [file join $out $library.gds]]
                set log [file join $root build decks reports [format "%s.%08x.FLANK_LIBRARY.hbt_headroom.log" \
                    $library [zlib crc32 $gds]]]
                dict set hbt_judged $library [hbt_counts $log]
                puts "kit_findings: hbt_headroom on $library judged [lindex [dict get $hbt_judged $library] 0] npn13G2"
            }
        }
        lappend libraries $library $title $origins $library_decks
    }

    # Name the run and write the page
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        set commit "an unknown commit"
    }
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set run_line "These counts come from the run of $date on commit $commit."
    set page [write_page $run_line $libraries $notes $pads $hbt_judged]
    set committed_path [file join $root doc kit_findings.rst]
    set path [expr {$check ? [file join $out kit_findings.rst] : $committed_path}]
    set handle [open $path w]
    puts -nonewline $handle $page
    close $handle
    puts "kit_findings: wrote $path"
    if {$check} {
        set differ [compare [read_text $committed_path "committed page"] $page]
        if {[llength $differ] > 0} {
            fail "the counts differ from doc/kit_findings.rst: [join [lrange $differ 0 9] {; }]"
        }
        puts "kit_findings: the counts agree with doc/kit_findings.rst"
    }
    puts [format "kit_findings: took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {kit_findings::main $argv} message]} {
        puts "kit_findings: FAIL: [regsub {^kit_findings: } $message {}]"
        exit 1
    }
}
