# Study deck runner

source [file join [file dirname [file normalize [info script]]] .. scripts characterize.tcl]

namespace eval study {
    variable root $characterize::root

    # Cells of every study deck, each with the name its figures begin with
    variable buffers {BUFBD_X2 bufbd BUF_X3 buf3 BUF_X2 buf2}

    # Island diode: the kit's NWell-to-substrate junction and its terminals
    variable well_diode ddnwpsub
    variable diode_source visland_well
}

# Stop with a message
proc study::fail {message} {
    characterize::fail $message
}

# Read a study deck without its title line and its .end
proc study::deck_body {path} {
    if {![file readable $path]} {
        fail "no deck $path"
    }
    set lines [characterize::file_lines $path]
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} {
            continue
        }
        lappend kept $line
    }
    return [join $kept "\n"]
}

# Read the bench deck without a control block of its own
#   A control block in the deck that quits would end the run before one
#   that a script adds, so it is taken out.
proc study::bench_body {path} {
    set kept {}
    set inside 0
    foreach line [split [study::deck_body $path] "\n"] {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".control"} {
            set inside 1
        } elseif {$first eq ".endc"} {
            if {!$inside} {
                fail "$path has an .endc without its .control"
            }
            set inside 0
        } elseif {!$inside} {
            lappend kept $line
        }
    }
    if {$inside} {
        fail "$path has a .control without its .endc"
    }
    return [join $kept "\n"]
}

# Write the whole deck of one run, as signoff builds it around a bench deck
#   The parameters come last, so that they win over the deck's own defaults.
proc study::deck_text {title corner netlists body parameters {control ""}} {
    set text "* $title\n[characterize::model_lines $corner]\n.temp [dict get $corner temp]\n"
    foreach netlist $netlists {
        append text ".include $netlist\n"
    }
    append text "$body\n"
    append text ".param vdd=[dict get $corner vdd]\n"
    foreach {name value} $parameters {
        append text ".param $name=$value\n"
    }
    append text $control
    append text ".end\n"
    return $text
}

# Run a deck in a folder; returns the figures it printed as "name = number"
#   Every name asked for must be there with a number.
proc study::run {folder deck names} {
    characterize::write_run $folder $deck
    set text [characterize::run_ngspice $folder]
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    set figures [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$folder/job.log prints no $name"
        }
        dict set figures $name [characterize::number [dict get $values $name] "$folder/job.log: $name"]
    }
    return $figures
}

# Name the extracted netlists of the study's cells
proc study::netlists {} {
    variable root
    variable buffers
    set paths {}
    foreach {cell prefix} $buffers {
        set path [file join $root build extracted $cell.spice]
        if {![file readable $path]} {
            fail "no extracted netlist $path; run make extract first"
        }
        lappend paths $path
    }
    return $paths
}

# Find one corner of the signoff configuration by name
proc study::corner {config name} {
    foreach corner [characterize::read_corners $config] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "$config names no corner $name"
}

# Measure the waived island of a cell on its GDS; returns its area (um2) and perimeter (um)
proc study::island_size {gds cell} {
    global env
    variable root
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        fail "PYTHON_EXE is not set"
    }
    set script [file join $root study island_well.py]
    if {[catch {exec $env(PYTHON_EXE) $script $gds $cell 2>@1} output]} {
        set said [lsearch -inline -all [split $output "\n"] "island_well: error:*"]
        fail "island_well.py failed on $gds: [expr {$said eq "" ? [string trim $output] : [join $said {; }]}]"
    }
    set size [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(island_area_um2|island_perimeter_um) = (\S+)$} $line -> name value]} {
            dict set size $name [characterize::number $value "island_well.py: $name"]
        }
    }
    foreach name {island_area_um2 island_perimeter_um} {
        if {![dict exists $size $name] || [dict get $size $name] <= 0.0} {
            fail "island_well.py printed no positive $name for $cell in $gds"
        }
    }
    return [list [dict get $size island_area_um2] [dict get $size island_perimeter_um]]
}

# Copy a netlist with the island's diode to the substrate added to one cell
#   A zero-volt source in series gives the diode's current from the island
#   into the substrate, positive while the island sits above VSS.
proc study::diode_netlist {path cell out area perimeter} {
    variable well_diode
    variable diode_source
    set ports [characterize::read_netlist $path $cell]
    if {"VSS" ni $ports} {
        fail "$path: $cell has no port VSS for the island diode"
    }
    set lines [characterize::file_lines $path]
    set kept {}
    set inside 0
    set found_island 0
    set added 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            if {!$found_island} {
                fail "$path: $cell has no net named island"
            }
            lappend kept "$diode_source island island_well 0"
            lappend kept [format "xisland_well island_well VSS %s ab=%.6gp pb=%.6gu" $well_diode $area $perimeter]
            set inside 0
            incr added
        } elseif {$inside && "island" in [lrange $words 1 end]} {
            set found_island 1
        }
        lappend kept $line
    }
    if {$added != 1} {
        fail "$path holds $added subcircuits named $cell, expected one"
    }
    set handle [open $out w]
    puts -nonewline $handle [join $kept "\n"]
    close $handle
    return $out
}

# Print a figure for signoff
proc study::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Write one list-table from a caption, a header row and rows of cells
proc study::list_table {caption header rows} {
    set text ".. list-table:: $caption\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}]$cell\n
            set first 0
        }
    }
    return "$text\n"
}

# Read the waveforms that wrdata wrote with set wr_singlescale and wr_vecnames
#   vectors names every column from time on, as ngspice writes them in the
#   header line. Returns a dict of vector to values.
proc study::read_waves {path vectors} {
    if {![file readable $path]} {
        fail "no waveform file $path"
    }
    set handle [open $path r]
    set header [gets $handle]
    set data [read $handle]
    close $handle
    if {[regexp -all -inline {\S+} $header] ne $vectors} {
        fail "$path:1: '[string trim $header]' does not name the vectors [join $vectors]"
    }
    set width [llength $vectors]
    set columns [dict create]
    foreach name $vectors {
        dict set columns $name {}
    }
    set number 1
    set rows 0
    set last_time -1e99
    foreach line [split $data \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            fail "$path:$number: '[string trim $line]' holds [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                fail "$path:$number: '$field' is not a number"
            }
        }
        if {[lindex $fields 0] <= $last_time} {
            fail "$path:$number: time [lindex $fields 0] does not follow [format %.6g $last_time]"
        }
        set last_time [lindex $fields 0]
        foreach name $vectors field $fields {
            dict lappend columns $name [expr {double($field)}]
        }
        incr rows
    }
    if {$rows < 10} {
        fail "$path holds $rows time points, too few"
    }
    return $columns
}

# Read a study script's options, require its tools and clear its work folder
#   Returns the options, with -work made absolute.
proc study::script_options {defaults arguments usage tools} {
    set options [characterize::options $defaults $arguments $usage]
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    set work [file normalize [dict get $options -work]]
    file delete -force $work
    dict set options -work $work
    return $options
}

# Read the options of a command bench, from signoff's variables where it runs the bench
#   names maps each option to the variable that signoff sets.
proc study::bench_options {defaults names arguments usage} {
    global env
    foreach {option variable} $names {
        if {[info exists env($variable)]} {
            dict set defaults $option $env($variable)
        }
    }
    set options [characterize::options $defaults $arguments $usage]
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    if {[dict get $options -corner] eq ""} {
        fail "no -corner and no SIGNOFF_CORNER; run this from signoff or name the corner"
    }
    return $options
}

# Write the header of a corner of the configuration, for runs outside signoff
proc study::corner_header {config name path} {
    set corner [corner $config $name]
    characterize::write_file $path "[characterize::model_lines $corner]\n.temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
    return [dict get $corner vdd]
}

# Split a command bench's netlist into one file per cell; returns cell to file
#   Every study buffer must be there with the ports A Y VDD VSS.
proc study::bench_cells {netlist folder} {
    variable buffers
    set files [split_netlist $netlist $folder]
    foreach {cell prefix} $buffers {
        if {![dict exists $files $cell]} {
            fail "$netlist holds no subcircuit $cell"
        }
        set ports [characterize::read_netlist [dict get $files $cell] $cell]
        if {$ports ne {A Y VDD VSS}} {
            fail "$netlist: $cell has ports $ports, expected A Y VDD VSS"
        }
    }
    return $files
}

# Take a command bench's header and netlist from signoff, or write them from the build
#   Returns the header, the supply and the netlist.
proc study::bench_inputs {options work} {
    set header [dict get $options -header]
    if {$header eq ""} {
        set header [file join $work header.spice]
        dict set options -vdd [corner_header [dict get $options -config] [dict get $options -corner] $header]
    }
    set header [file normalize $header]
    if {![file readable $header]} {
        fail "no model header $header"
    }
    set vdd [characterize::number [dict get $options -vdd] "-vdd"]
    set netlist [dict get $options -netlist]
    if {$netlist eq ""} {
        set netlist [file join $work cells.spice]
        set text ""
        foreach path [netlists] {
            append text "[join [characterize::file_lines $path] "\n"]\n"
        }
        characterize::write_file $netlist $text
    }
    return [list $header $vdd [file normalize $netlist]]
}

# Split a netlist of several cells into one file per cell in a folder
#   Returns a dict of cell to file. Only comments may stand between cells.
proc study::split_netlist {path folder} {
    if {![file readable $path]} {
        fail "no netlist $path"
    }
    file mkdir $folder
    set files [dict create]
    set current ""
    set lines {}
    set number 0
    foreach line [characterize::file_lines $path] {
        incr number
        set text [string trim $line]
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set lines [list $line]
        } elseif {$current ne ""} {
            lappend lines $line
            if {$first eq ".ends"} {
                set out [file join $folder $current.spice]
                set handle [open $out w]
                puts $handle [join $lines "\n"]
                close $handle
                dict set files $current $out
                set current ""
            }
        } elseif {$text ne "" && [string index $text 0] ne "*"} {
            fail "$path:$number: '$text' lies outside every subcircuit"
        }
    }
    if {$current ne ""} {
        fail "$path: subcircuit $current has no .ends"
    }
    return $files
}
