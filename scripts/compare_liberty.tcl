# Liberty table comparison

namespace eval compare_liberty {
    # Table kinds in the order they are compared, and the figure each one feeds
    variable kinds {cell_rise delay cell_fall delay rise_transition slew fall_transition slew}

    # Time units and their size in ps
    variable time_units {1ns 1000.0 1ps 1.0}

    # Share within which two index values are one point
    variable index_share 1e-9

    variable usage "usage: tclsh scripts/compare_liberty.tcl FIRST.lib SECOND.lib ?CELL ...?"
}

source [file join [file dirname [file normalize [info script]]] liberty.tcl]

# Stop with a message
proc compare_liberty::fail {message} {
    error $message {} [list FLANK $message]
}

# Read one Liberty file with its units
#   Returns a dict of path, library, scale (ps per time unit), time_label and load.
proc compare_liberty::read_library {path} {
    variable time_units
    if {![file exists $path]} {
        fail "no Liberty file $path"
    }
    if {[catch {liberty::read $path} library]} {
        fail "the Liberty reader refused $path: $library"
    }

    # Take the time unit
    set text [liberty::attr $library time_unit {}]
    set unit [string tolower [string trim $text]]
    if {$unit eq ""} {
        fail "$path: the library gives no time_unit"
    }
    if {![dict exists $time_units $unit]} {
        fail "$path: time_unit '$text' is neither 1ns nor 1ps"
    }

    # Take the load unit
    set load [liberty::attr $library capacitive_load_unit {}]
    if {[llength $load] != 2 || ![string is double -strict [lindex $load 0]]} {
        fail "$path: the library gives no capacitive_load_unit (COUNT, UNIT)"
    }
    lassign $load count load_unit
    set load_unit [string tolower $load_unit]

    set cells [liberty::groups $library cell]
    puts "compare_liberty: $path: library [dict get $library name], time_unit $text, [count_text [llength $cells] cell]"
    return [dict create path $path library $library scale [dict get $time_units $unit] \
        time_label [string range $unit 1 end] load [list [expr {double($count)}] $load_unit]]
}

# Name the load unit as a reader expects it
proc compare_liberty::load_label {load} {
    lassign $load count unit
    set name [string range $unit 0 end-1][string toupper [string index $unit end]]
    if {$count == 1} {
        return $name
    }
    return "x [expr {$count == int($count) ? int($count) : $count}] $name"
}

# Find the one cell of a name in a library
proc compare_liberty::find_cell {side name} {
    set path [dict get $side path]
    set library [dict get $side library]
    if {[catch {liberty::group $library cell $name} cell]} {
        if {[string match "*has no cell ($name)" $cell]} {
            fail "cell $name is missing from $path"
        }
        fail "$path: $cell"
    }
    return $cell
}

# Name an arc from its output pin, related pin and condition
proc compare_liberty::arc_name {arc} {
    lassign $arc pin related when
    set name "$pin from $related"
    if {$when ne ""} {
        append name " when $when"
    }
    return $name
}

# List the timing groups of a cell by arc, in the file's order
proc compare_liberty::arcs {cell path} {
    set name [dict get $cell name]
    set found [dict create]
    foreach pin [liberty::groups $cell pin] {
        foreach timing [liberty::groups $pin timing] {
            set related [string trim [liberty::attr $timing related_pin {}]]
            if {$related eq ""} {
                fail "$path: $name pin [dict get $pin name]: the timing group on line [dict get $timing line]\
                    has no related_pin"
            }
            set arc [list [dict get $pin name] $related [string trim [liberty::attr $timing when {}]]]
            if {[dict exists $found $arc]} {
                fail "$path: $name has two timing groups for [arc_name $arc], on lines\
                    [dict get [dict get $found $arc] line] and [dict get $timing line]"
            }
            dict set found $arc $timing
        }
    }
    return $found
}

# Tell whether a cell holds any of the compared tables
proc compare_liberty::has_table {cell} {
    variable kinds
    foreach pin [liberty::groups $cell pin] {
        foreach timing [liberty::groups $pin timing] {
            foreach {kind figure} $kinds {
                if {[llength [liberty::groups $timing $kind]] > 0} {
                    return 1
                }
            }
        }
    }
    return 0
}

# Read a table and check that its numbers are plain, finite and in increasing indices
proc compare_liberty::read_table {node where} {
    if {[catch {liberty::table $node} table]} {
        fail "$where: $table"
    }
    set numbers [concat [dict get $table index_1] [dict get $table index_2] {*}[dict get $table values]]
    foreach number $numbers {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $number]
            || abs(double($number)) > 1.7976931348623157e308} {
            fail "$where: [liberty::describe $node]: '$number' is not a finite number"
        }
    }
    foreach index {index_1 index_2} {
        set previous {}
        foreach value [dict get $table $index] {
            if {$previous ne "" && $value <= $previous} {
                fail "$where: [liberty::describe $node]: $index does not increase at '$value'"
            }
            set previous $value
        }
    }
    return $table
}

# Pair the positions of the index values that two tables share
#   Each side's values are first scaled to a common unit.
proc compare_liberty::common_positions {first first_scale second second_scale} {
    variable index_share
    set pairs {}
    set i 0
    foreach a $first {
        set a [expr {$a * $first_scale}]
        set j 0
        foreach b $second {
            set b [expr {$b * $second_scale}]
            if {abs($a - $b) <= $index_share * max(abs($a), abs($b))} {
                lappend pairs $i $j
                break
            }
            incr j
        }
        incr i
    }
    return $pairs
}

# Keep a difference when it beats the worst so far; the first of equal ones stays
proc compare_liberty::keep {figures figure measure value place} {
    set worst [dict get $figures $figure $measure]
    if {[llength $worst] == 0 || $value > [lindex $worst 0]} {
        dict set figures $figure $measure [list $value $place]
    }
    return $figures
}

# Add to a count of the figures
proc compare_liberty::add {figures figure count amount} {
    dict set figures $figure $count [expr {[dict get $figures $figure $count] + $amount}]
    return $figures
}

# Start empty figures for delay and slew
proc compare_liberty::empty_figures {} {
    set figures [dict create]
    foreach figure {delay slew} {
        dict set figures $figure [dict create compared 0 only 0 absolute {} relative {}]
    }
    return $figures
}

# Compare one table pair into the figures
proc compare_liberty::compare_tables {figures figure first second where place_prefix} {
    set first_path [dict get $first side path]
    set second_path [dict get $second side path]
    set first_table [read_table [dict get $first node] "$first_path: $where"]
    set second_table [read_table [dict get $second node] "$second_path: $where"]
    set first_scale [dict get $first side scale]
    set second_scale [dict get $second side scale]

    # Match the points
    set rows [common_positions [dict get $first_table index_1] $first_scale \
        [dict get $second_table index_1] $second_scale]
    set columns [common_positions [dict get $first_table index_2] 1.0 [dict get $second_table index_2] 1.0]
    set compared [expr {[llength $rows] / 2 * [llength $columns] / 2}]
    if {$compared == 0} {
        fail "$where: no common point between $first_path and $second_path"
    }
    set held 0
    foreach table [list $first_table $second_table] {
        incr held [expr {[llength [dict get $table index_1]] * [llength [dict get $table index_2]]}]
    }
    set figures [add $figures $figure compared $compared]
    set figures [add $figures $figure only [expr {$held - 2 * $compared}]]

    # Compare the values in ps
    set time_label [dict get $first side time_label]
    set load_label [load_label [dict get $first side load]]
    set first_values [dict get $first_table values]
    set second_values [dict get $second_table values]
    foreach {i j} $rows {
        set slew [lindex [dict get $first_table index_1] $i]
        foreach {k l} $columns {
            set a [expr {[lindex $first_values $i $k] * $first_scale}]
            set b [expr {[lindex $second_values $j $l] * $second_scale}]
            set difference [expr {abs($b - $a)}]
            set place "$place_prefix, slew $slew $time_label, load [lindex [dict get $first_table index_2] $k] $load_label"
            set figures [keep $figures $figure absolute $difference $place]
            if {$figure eq "slew" && $a != 0} {
                set figures [keep $figures $figure relative [expr {100.0 * $difference / abs($a)}] $place]
            }
        }
    }
    return $figures
}

# Compare every table of one cell; returns its figures
proc compare_liberty::compare_cell {first second name} {
    variable kinds
    set first_path [dict get $first path]
    set second_path [dict get $second path]
    set first_arcs [arcs [find_cell $first $name] $first_path]
    set second_arcs [arcs [find_cell $second $name] $second_path]

    # Match the arcs both ways
    foreach {one other one_arcs other_arcs} [list $first_path $second_path $first_arcs $second_arcs \
        $second_path $first_path $second_arcs $first_arcs] {
        foreach arc [dict keys $one_arcs] {
            if {![dict exists $other_arcs $arc]} {
                fail "$name: arc [arc_name $arc] is in $one but not in $other"
            }
        }
    }
    puts "compare_liberty: $name: [count_text [dict size $first_arcs] arc]"

    set figures [empty_figures]
    dict for {arc first_timing} $first_arcs {
        set second_timing [dict get $second_arcs $arc]
        foreach {kind figure} $kinds {
            set where "$name [arc_name $arc] $kind"

            # Find the table in both files
            set first_tables [liberty::groups $first_timing $kind]
            set second_tables [liberty::groups $second_timing $kind]
            foreach tables [list $first_tables $second_tables] path [list $first_path $second_path] {
                if {[llength $tables] > 1} {
                    fail "$path: $where: [llength $tables] tables of one kind in one arc"
                }
            }
            if {[llength $first_tables] == 0 && [llength $second_tables] == 0} {
                continue
            }
            if {[llength $second_tables] == 0} {
                fail "$where: the table is in $first_path but not in $second_path"
            }
            if {[llength $first_tables] == 0} {
                fail "$where: the table is in $second_path but not in $first_path"
            }

            set figures [compare_tables $figures $figure \
                [dict create side $first node [lindex $first_tables 0]] \
                [dict create side $second node [lindex $second_tables 0]] \
                $where "[arc_name $arc] $kind"]
        }
    }
    return $figures
}

# Count things in words
proc compare_liberty::count_text {count thing} {
    return [expr {$count == 1 ? "1 $thing" : "$count ${thing}s"}]
}

# Write a cell's line for one figure
proc compare_liberty::figure_line {name figure figures} {
    set compared [dict get $figures $figure compared]
    if {$compared == 0} {
        return "compare_liberty: $name $figure: no $figure table"
    }
    lassign [dict get $figures $figure absolute] value place
    set line [format "compare_liberty: %s %s: largest difference %.3f ps at %s" $name $figure $value $place]
    if {$figure eq "slew"} {
        set relative [dict get $figures $figure relative]
        if {[llength $relative] == 0} {
            append line ", no relative difference since every slew of the first file is 0"
        } else {
            append line [format ", %.2f %% at %s" {*}$relative]
        }
    }
    append line " ([count_text $compared point] compared, [dict get $figures $figure only] in one file only)"
    return $line
}

# Write the line over all cells
proc compare_liberty::total_line {figures} {
    set parts {}
    foreach figure {delay slew} {
        set absolute [dict get $figures $figure absolute]
        if {[llength $absolute] == 0} {
            lappend parts "$figure none"
            continue
        }
        set part [format "%s %.3f ps" $figure [lindex $absolute 0]]
        if {$figure eq "slew" && [llength [dict get $figures $figure relative]] > 0} {
            append part [format ", %.2f %%" [lindex [dict get $figures $figure relative] 0]]
        }
        lappend parts $part
    }
    return "compare_liberty: all cells: [join $parts {, }]"
}

# Merge a cell's figures into the totals
proc compare_liberty::merge {totals figures} {
    foreach figure {delay slew} {
        set totals [add $totals $figure compared [dict get $figures $figure compared]]
        set totals [add $totals $figure only [dict get $figures $figure only]]
        foreach measure {absolute relative} {
            set worst [dict get $figures $figure $measure]
            if {[llength $worst] > 0} {
                set totals [keep $totals $figure $measure {*}$worst]
            }
        }
    }
    return $totals
}

# Compare two Liberty files over some cells, or every cell of the first with a table
#   Returns a dict of cells (name to figures) and totals.
proc compare_liberty::compare {first_path second_path names} {
    set first [read_library $first_path]
    set second [read_library $second_path]
    if {[dict get $first load] ne [dict get $second load]} {
        fail "the load units differ: [load_label [dict get $first load]] in $first_path,\
            [load_label [dict get $second load]] in $second_path"
    }

    # Choose the cells
    if {[llength $names] == 0} {
        foreach cell [liberty::groups [dict get $first library] cell] {
            if {[has_table $cell] && [dict get $cell name] ni $names} {
                lappend names [dict get $cell name]
            }
        }
        if {[llength $names] == 0} {
            fail "no cell of $first_path has a timing table"
        }
    } else {
        set named $names
        set names {}
        foreach name $named {
            if {$name in $names} {
                continue
            }
            if {![has_table [find_cell $first $name]]} {
                fail "cell $name has no timing table in $first_path"
            }
            lappend names $name
        }
    }
    puts "compare_liberty: comparing [count_text [llength $names] cell]: [join $names { }]"

    # Compare cell by cell
    set cells [dict create]
    set totals [empty_figures]
    foreach name $names {
        set figures [compare_cell $first $second $name]
        puts [figure_line $name delay $figures]
        puts [figure_line $name slew $figures]
        flush stdout
        dict set cells $name $figures
        set totals [merge $totals $figures]
    }
    puts [total_line $totals]
    return [dict create cells $cells totals $totals]
}

# Compare from the command line
proc compare_liberty::main {arguments} {
    variable usage
    foreach argument $arguments {
        if {[string match -* $argument]} {
            fail "unknown option $argument; $usage"
        }
    }
    if {[llength $arguments] < 2} {
        fail $usage
    }
    compare [lindex $arguments 0] [lindex $arguments 1] [lrange $arguments 2 end]
    return
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {compare_liberty::main $::argv} message]} {
        puts "compare_liberty: FAIL: $message"
        exit 1
    }
}
