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
