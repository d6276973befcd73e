# Drive table of the row cells

namespace eval drive {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Input slew of the drive figure (ns)
    variable slew_ns 0.4

    # Tolerances: the Liberty area against the LEF (share), a width against whole sites (um)
    variable area_share 0.001
    variable width_tolerance 1e-6
}

source [file join $drive::root scripts liberty.tcl]

# Stop with a message
proc drive::fail {message} {
    error $message {} [list FLANK $message]
}

# Read a whole file that must exist
proc drive::read_file {path what} {
    if {![file exists $path]} {
        fail "no $what $path"
    }
    if {![file isfile $path] || [catch {open $path r} handle]} {
        fail "cannot read the $what $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Read a positive number or fail naming where it came from
proc drive::positive {text where} {
    if {![string is double -strict $text] || $text <= 0} {
        fail "$where: '$text' is not a positive number"
    }
    return [expr {double($text)}]
}

# Read the site width from the site LEF
proc drive::site_width {path} {
    set text [read_file $path "site LEF"]
    if {![regexp {(?:^|\n)\s*SITE\s+(\S+)\s*\n(.*?)\n\s*END\s+\1\M} $text -> name body]} {
        fail "$path holds no SITE ... END block"
    }
    if {![regexp {(?:^|\n)\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {
        fail "$path: site $name has no SIZE"
    }
    return [positive $width "$path: width of site $name"]
}

# Read a cell's width and height from its LEF
proc drive::cell_size {path cell} {
    set text [read_file $path LEF]
    if {![regexp {(?:^|\n)\s*MACRO\s+(\S+)\s*\n(.*?)\n\s*END\s+\1\M} $text -> name body]} {
        fail "$path holds no MACRO ... END block"
    }
    if {$name ne $cell} {
        fail "$path holds MACRO $name, not $cell"
    }
    if {![regexp {(?:^|\n)\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {
        fail "$path: MACRO $cell has no SIZE"
    }
    return [list [positive $width "$path: width of $cell"] [positive $height "$path: height of $cell"]]
}

# Read a Liberty unit as a multiple of a base unit
#   units maps each suffix to its size in the base unit.
proc drive::unit_scale {text units what} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([0-9.eE+-]+)\s*([a-z]+)$} $text -> count suffix] \
        || ![string is double -strict $count] || $count <= 0 || ![dict exists $units $suffix]} {
        fail "cannot read the $what '$text'"
    }
    return [expr {$count * [dict get $units $suffix]}]
}

# Find the time unit (ns) and the load unit (pF) of a library
proc drive::library_units {library} {
    set time [unit_scale [liberty::attr $library time_unit 1ns] {ps 0.001 ns 1.0 us 1000.0} time_unit]
    set load [liberty::attr $library capacitive_load_unit {}]
    if {[llength $load] != 2} {
        fail "[liberty::describe $library] has no capacitive_load_unit (COUNT, UNIT)"
    }
    set load [unit_scale [join $load ""] {ff 0.001 pf 1.0 nf 1000.0} capacitive_load_unit]
    return [list $time $load]
}

# Find the slope of a delay table between its two largest loads, in kOhm
proc drive::table_slope {node time_ns load_pf} {
    variable slew_ns
    set where [liberty::describe $node]
    if {[catch {liberty::table $node} table]} {
        fail $table
    }

    # Find the row at the drive slew
    set wanted [expr {$slew_ns / $time_ns}]
    set row -1
    set index 0
    foreach slew [dict get $table index_1] {
        if {abs($slew - $wanted) <= 1e-6 * $wanted} {
            set row $index
        }
        incr index
    }
    if {$row < 0} {
        fail "$where has no row at an input slew of $slew_ns ns (index_1 [dict get $table index_1])"
    }

    # Take the two largest loads
    set loads [dict get $table index_2]
    if {[llength $loads] < 2} {
        fail "$where has [llength $loads] load, at least two are needed for a slope"
    }
    set order [lsort -real -indices $loads]
    set largest [lindex $order end]
    set second [lindex $order end-1]
    set span [expr {double([lindex $loads $largest]) - [lindex $loads $second]}]
    if {$span <= 0} {
        fail "$where has its largest load [lindex $loads $largest] twice"
    }

    # Convert ns per pF into kOhm
    set delays [lindex [dict get $table values] $row]
    set slope [expr {(double([lindex $delays $largest]) - [lindex $delays $second]) / $span * $time_ns / $load_pf}]
    if {$slope <= 0} {
        fail "$where: the delay does not grow from [lindex $loads $second] to [lindex $loads $largest]\
            at $slew_ns ns (slope $slope kOhm)"
    }
    return $slope
}

# Find a cell's greatest drive resistance in each direction; empty for a cell with no arc
proc drive::resistances {cell time_ns load_pf} {
    set name [dict get $cell name]
    set found [dict create]
    foreach pin [liberty::groups $cell pin] {
        foreach timing [liberty::groups $pin timing] {
            set arc "$name [dict get $pin name] from [liberty::attr $timing related_pin ?]"
            foreach {kind direction} {cell_rise rise cell_fall fall} {
                foreach table [liberty::groups $timing $kind] {
                    if {[catch {table_slope $table $time_ns $load_pf} slope]} {
                        fail "$arc: $slope"
                    }
                    if {![dict exists $found $direction] || $slope > [dict get $found $direction]} {
                        dict set found $direction $slope
                    }
                }
            }
        }
    }
    if {[dict size $found] == 1} {
        fail "cell $name has [dict keys $found] tables only, so one direction has no drive"
    }
    return $found
}

# Round to some significant digits, without an exponent
proc drive::significant {value digits} {
    set rounded [format %.*e [expr {$digits - 1}] $value]
    set exponent [expr {int([lindex [split $rounded e] 1])}]
    set decimals [expr {max(0, $digits - 1 - $exponent)}]
    return [format %.*f $decimals $rounded]
}

# Count sites in words
proc drive::sites_text {sites} {
    return [expr {$sites == 1 ? "1 site" : "$sites sites"}]
}

# Name a path from the project root when it lies inside it
proc drive::shown_path {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Read the figures of every cell
proc drive::rows {liberty_path lef_dir reference} {
    variable area_share
    variable width_tolerance

    if {![file exists $liberty_path]} {
        fail "no Liberty $liberty_path"
    }
    if {[catch {liberty::read $liberty_path} library]} {
        fail "the Liberty reader refused $liberty_path: $library"
    }
    lassign [library_units $library] time_ns load_pf
    set site [site_width [file join $lef_dir flank_hv_site.lef]]
    set cells [liberty::groups $library cell]
    puts "drive: [llength $cells] cells in [shown_path $liberty_path], site width $site um"

    set rows {}
    foreach cell $cells {
        set name [dict get $cell name]
        set lef [file join $lef_dir $name.lef]

        # Count the sites
        lassign [cell_size $lef $name] width height
        set sites [expr {round($width / $site)}]
        if {$sites < 1 || abs($width - $sites * $site) > $width_tolerance} {
            fail "$lef: width $width um of $name is no whole number of $site um sites"
        }

        # Check the area against the LEF
        set area [liberty::attr $cell area {}]
        if {![string is double -strict $area]} {
            fail "[liberty::describe $cell] has no numeric area"
        }
        set lef_area [expr {$width * $height}]
        if {abs($area - $lef_area) > $area_share * $lef_area} {
            fail [format "%s: area %s um2 differs from the LEF's %g x %g = %.4f um2 by more than %g %%" \
                $name $area $width $height $lef_area [expr {$area_share * 100}]]
        }

        lappend rows [dict create name $name sites $sites area $area \
            drive [resistances $cell $time_ns $load_pf]]
    }

    # Find the reference
    set found [lsearch -exact -index 1 $rows $reference]
    if {$found < 0} {
        fail "no reference cell $reference in $liberty_path"
    }
    if {[dict size [dict get [lindex $rows $found] drive]] == 0} {
        fail "reference cell $reference has no timing arc"
    }
    return [list $rows [dict get [lindex $rows $found] drive]]
}

# Write the table's text
proc drive::table_text {rows reference_drive reference liberty_path lef_dir} {
    set text ".. Generated by scripts/drive.tcl from [shown_path $liberty_path]"
    append text " and the LEF files in [shown_path $lef_dir]/. Do not edit.\n\n"
    append text ".. list-table:: Drive against $reference\n"
    append text "   :header-rows: 1\n\n"
    set columns {Cell Sites "Area (um2)" "Rise (kOhm)" "Rise ratio" "Fall (kOhm)" "Fall ratio"}
    append text "   * - [lindex $columns 0]\n"
    foreach column [lrange $columns 1 end] {
        append text "     - $column\n"
    }
    foreach row $rows {
        set drive [dict get $row drive]
        set fields [list [dict get $row sites] [format %.3f [dict get $row area]]]
        foreach direction {rise fall} {
            if {[dict size $drive] == 0} {
                lappend fields none none
                continue
            }
            set resistance [dict get $drive $direction]
            lappend fields [significant $resistance 3] \
                [format %.2f [expr {[dict get $reference_drive $direction] / $resistance}]]
        }
        append text "   * - [dict get $row name]\n"
        foreach field $fields {
            append text "     - $field\n"
        }
    }
    return $text
}

# Write the drive table
proc drive::main {arguments} {
    set usage "usage: tclsh scripts/drive.tcl ?-reference CELL? LIBERTY LEF_DIR OUTPUT.rst"

    # Read the options and the three paths
    set reference INV_X1
    set paths {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument eq "-reference"} {
            incr index
            if {$index >= [llength $arguments]} {
                fail $usage
            }
            set reference [lindex $arguments $index]
        } elseif {[string match -* $argument]} {
            fail "unknown option $argument; $usage"
        } else {
            lappend paths $argument
        }
    }
    if {[llength $paths] != 3} {
        fail $usage
    }
    lassign $paths liberty_path lef_dir output

    # Gather every figure before anything is written
    lassign [rows $liberty_path $lef_dir $reference] rows reference_drive
    foreach row $rows {
        set drive [dict get $row drive]
        if {[dict size $drive] == 0} {
            puts "drive: [dict get $row name]: [sites_text [dict get $row sites]], no timing arc"
            continue
        }
        set said {}
        foreach direction {rise fall} {
            set resistance [dict get $drive $direction]
            lappend said [format "%s %s kOhm (%.2f)" $direction [significant $resistance 3] \
                [expr {[dict get $reference_drive $direction] / $resistance}]]
        }
        puts "drive: [dict get $row name]: [sites_text [dict get $row sites]], [join $said {, }]"
    }
    set text [table_text $rows $reference_drive $reference $liberty_path $lef_dir]

    # Write to a scratch name, then rename it into place
    if {[catch {
        set handle [open $output.part w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $output.part $output
    } message]} {
        file delete -force $output.part
        fail "cannot write $output: $message"
    }
    puts "drive: wrote $output with [llength $rows] cells against $reference"
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {drive::main $::argv} message]} {
        puts stderr "drive: error: $message"
        exit 1
    }
}
