# FLANK block platform and flow

source [file join [file dirname [file normalize [info script]]] characterize.tcl]
source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval block {
    variable root $characterize::root

    # Folders of the kit's platform that hold its own cells
    variable kit_cell_folders {cdl gds lib verilog}

    # The one file of the kit's lef folder that the block keeps
    variable tech_lef sg13g2_tech.lef

    # Site that every row cell names
    variable site FlankHvSite
}

# Stop with a message
proc block::fail {message} {
    characterize::fail $message
}

# Read a whole file or fail naming it
proc block::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "no $what at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write a file through a scratch name
proc block::write_file {path text} {
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

# Cut one group out of a LEF, from its opening line to its END line
proc block::lef_group {text kind name path} {
    set pattern "(?w)^\\s*$kind\\s+[regsub -all {\W} $name {\\&}]\\s*\$.*?^\\s*END\\s+[regsub -all {\W} $name {\\&}]\\s*\$"
    if {![regexp $pattern $text group]} {
        fail "$path holds no $kind $name"
    }
    return $group
}

# Check a cell's LEF and return its MACRO group
proc block::cell_macro {lef_dir cell} {
    variable site
    set path [file join $lef_dir $cell.lef]
    set text [read_file $path "LEF of $cell"]
    set macro [lef_group $text MACRO $cell $path]
    if {![regexp "(?n)^\\s*SITE\\s+$site\\s*;" $macro]} {
        fail "$path: $cell does not stand on the site $site"
    }
    return $macro
}

# Check that each Liberty file holds every cell
proc block::check_liberty {paths cells} {
    foreach path $paths {
        if {[catch {liberty::read $path} library]} {
            fail "cannot read the Liberty $path: $library"
        }
        set names {}
        foreach group [liberty::groups $library cell] {
            lappend names [dict get $group name]
        }
        foreach cell $cells {
            if {$cell ni $names} {
                fail "$path has no cell $cell"
            }
        }
    }
}

# Read a setting that a config.mk must make exactly once
proc block::config_setting {path text name} {
    set values {}
    foreach {match value} [regexp -all -inline -line "^\\s*(?:export\\s+)?$name\\s*\[?:\]?=(.*)\$" $text] {
        lappend values [string trim [regsub {#.*} $value ""]]
    }
    if {[llength $values] == 0} {
        fail "$path sets no $name"
    }
    if {[llength $values] > 1} {
        fail "$path sets $name [llength $values] times"
    }
    return [lindex $values 0]
}

# Check a tie cell and its port against the cell table; returns the cell and port
#   level is the constant that the port must carry, 1 or 0.
proc block::tie_cell {cells setting value source level} {
    set words [regexp -all -inline {\S+} $value]
    if {[llength $words] != 2} {
        fail "$source: $setting is '$value', expected a cell and its output"
    }
    lassign $words name port
    set found 0
    foreach cell $cells {
        if {[dict get $cell name] eq $name} {
            set function [dict get $cell function]
            set found 1
        }
    }
    if {!$found} {
        fail "$source names the tie cell $name in $setting, which is not a cell of the library"
    }
    if {![dict exists $function $port]} {
        fail "$source names $name $port in $setting, but $name has no output $port"
    }
    if {[string trim [dict get $function $port]] ne $level} {
        fail "$source names $name $port in $setting, but $port of $name is not constant $level"
    }
    return $words
}

# Check that no cell pin and no net is left on a constant
#   hilomap maps 0 and 1 only, so an x or z of the RTL remains here.
proc block::check_constants {text path} {
    set constant {[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+}
    set instance ""
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\S+)\s+(\S+)\s*\($} $line -> cell name]} {
            set instance $name
        } elseif {[regexp {^\s*\);} $line]} {
            set instance ""
        } elseif {$instance ne "" && [regexp {^\s*\.([A-Za-z_][A-Za-z0-9_$]*)\((.*)\),?\s*$} $line -> pin net]} {
            if {[regexp $constant $net value]} {
                fail "$path: the pin $instance.$pin is left on the constant $value, which no tie cell drives"
            }
        } elseif {[regexp {^\s*assign\s+([^=]*)=(.*);\s*$} $line -> net driver]
                && [regexp $constant $driver value]} {
            fail "$path: the net [string trim $net] is left on the constant $value, which no tie cell drives"
        }
    }
}

# Elaborate the RTL into a flat netlist of library cells
#   Yosys names a module that is neither in the RTL nor in the Liberty, which
#   is reported as a cell that the library lacks. tiehi and tielo each hold a
#   tie cell and its output.
proc block::elaborate {rtl top liberty netlist cells tiehi tielo} {
    if {![file isfile $rtl]} {
        fail "no RTL at $rtl"
    }
    file mkdir [file dirname $netlist]
    set log [file join [file dirname $netlist] elaborate.log]
    set script [join [list \
        "read_liberty -lib $liberty" \
        "read_verilog -sv $rtl" \
        "hierarchy -check -top $top" \
        "flatten" \
        "hilomap -singleton -hicell $tiehi -locell $tielo" \
        "opt_clean -purge" \
        "check -assert" \
        "write_verilog -noattr $netlist.part"] "; "]
    puts "block: elaborating $rtl, constants tied by $tiehi and $tielo"
    if {[catch {exec yosys -q -l $log -p $script < /dev/null 2>@1} message]} {
        set text [expr {[file exists $log] ? [read_file $log "Yosys log"] : $message}]
        if {[regexp {Module `\\?([^']+)' referenced in module `\\?([^']+)'} $text -> cell parent]} {
            fail "$rtl: $parent instantiates $cell, which is not a cell of the library ([join $cells {, }])"
        }
        if {[regexp -line {ERROR: (.*)$} $text -> error]} {
            fail "$rtl does not elaborate: $error"
        }
        fail "$rtl does not elaborate: $message"
    }

    # Give every escaped name a plain one
    #   Flattening names an instance after its generate block (\lane[3].u1),
    #   and netgen, which judges LVS, can merge such escaped names.
    set text [read_file $netlist.part "netlist"]
    set bare [regsub -all {\\\S+ } $text " "]
    set names [dict create]
    foreach {match name} [regexp -all -inline {\\(\S+) } $text] {
        set plain [regsub -all {[^A-Za-z0-9_]+} $name _]
        set plain [string trim $plain _]
        if {[dict exists $names $plain] && [dict get $names $plain] ne $name} {
            fail "$rtl: the names $name and [dict get $names $plain] both become $plain"
        }
        if {[regexp "(?:^|\[^A-Za-z0-9_\$\])${plain}(?:\$|\[^A-Za-z0-9_\$\])" $bare]} {
            fail "$rtl: the names $name and $plain both become $plain"
        }
        dict set names $plain $name
    }
    dict for {plain name} $names {
        set text [string map [list "\\$name " "$plain "] $text]
    }
    check_constants $text $netlist
    write_file $netlist $text
    file delete $netlist.part

    # Count the instances of each cell
    set counts [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\S+)\s+\S+\s*\($} $line -> cell]} {
            dict incr counts $cell
        }
    }
    foreach cell [dict keys $counts] {
        if {$cell ni $cells} {
            fail "$netlist holds $cell, which is not a cell of the library"
        }
    }
    if {[dict size $counts] == 0} {
        fail "$rtl elaborates to no cell"
    }
    dict for {cell count} $counts {
        puts "block: $top holds $count $cell"
    }
}

# Copy the kit's platform without its cells
proc block::copy_kit {kit out} {
    variable kit_cell_folders
    variable tech_lef
    if {![file isfile [file join $kit lef $tech_lef]]} {
        fail "no ihp-sg13g2 platform at $kit (its lef/$tech_lef is missing)"
    }
    file mkdir $out
    foreach path [glob -directory $kit *] {
        set name [file tail $path]
        if {$name eq "lef"} {
            file mkdir [file join $out lef]
            file copy [file join $path $tech_lef] [file join $out lef $tech_lef]
        } elseif {$name in $kit_cell_folders} {
            file mkdir [file join $out $name]
        } else {
            file copy $path [file join $out $name]
        }
    }
}

# Check that every platform file that the overlay's config.mk names exists
proc block::check_config {out} {
    set config [file join $out config.mk]
    set text [read_file $config "platform config.mk"]
    foreach {match path} [regexp -all -inline {\$\(PLATFORM_DIR\)/([^\s)]+)} $text] {
        if {[string first * $path] >= 0} {
            if {[llength [glob -nocomplain -directory $out $path]] == 0} {
                fail "$config names $path, which matches no file of the platform"
            }
        } elseif {![file exists [file join $out $path]]} {
            fail "$config names $path, which the platform lacks"
        }
    }
}

# Build the platform overlay and the block's netlist
proc block::platform {arguments} {
    variable root
    variable site
    global env

    # Read the options
    set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : ""}]
    set options [dict create -cells [file join $root cells library.tcl] \
        -build [file join $root build] -rtl [file join $root block flank_block.v] \
        -top flank_block -overlay [file join $root block platform] \
        -template [file join $root decks template.tcl] \
        -kit [file join $flow_home platforms ihp-sg13g2] \
        -out [file join $root build platform] \
        -netlist [file join $root build block flank_block.v] -tiehi "" -tielo ""]
    set options [characterize::options $options $arguments \
        "block.tcl platform ?-cells FILE? ?-build DIR? ?-rtl FILE? ?-top NAME? ?-overlay DIR? ?-template FILE? ?-kit DIR? ?-out DIR? ?-netlist FILE? ?-tiehi {CELL PORT}? ?-tielo {CELL PORT}?"]
    dict with options {}
    if {![file isdirectory ${-kit}]} {
        fail "no ihp-sg13g2 platform at ${-kit}; is FLOW_HOME set?"
    }

    # Read the cell list
    set table [characterize::read_cells ${-cells}]
    set cells {}
    foreach cell $table {
        lappend cells [dict get $cell name]
    }
    puts "block: [llength $cells] cells in ${-cells}"

    # Read the tie cells from the overlay's config.mk unless given as options
    set overlay [glob -nocomplain -directory ${-overlay} *]
    set config [file join ${-overlay} config.mk]
    if {$config ni $overlay} {
        fail "no config.mk in ${-overlay}"
    }
    set config_text [read_file $config "platform config.mk"]
    set ties {}
    foreach {option setting level} {-tiehi TIEHI_CELL_AND_PORT 1 -tielo TIELO_CELL_AND_PORT 0} {
        set value [dict get $options $option]
        set source "the option $option"
        if {$value eq ""} {
            set value [config_setting $config $config_text $setting]
            set source $config
        }
        lappend ties [tie_cell $table $setting $value $source $level]
    }

    # Check every view of every cell before anything is written
    set lef_dir [file join ${-build} lef]
    set site_lef [file join $lef_dir flank_hv_site.lef]
    set site_group [lef_group [read_file $site_lef "site LEF"] SITE $site $site_lef]
    set macros {}
    foreach cell $cells {
        lappend macros [cell_macro $lef_dir $cell]
        if {![file isfile [file join ${-build} gds $cell.gds]]} {
            fail "no GDS of $cell at [file join ${-build} gds $cell.gds]"
        }
    }
    set libraries [lsort [glob -nocomplain -directory [file join ${-build} lib] *.lib]]
    if {[llength $libraries] == 0} {
        fail "no Liberty in [file join ${-build} lib]"
    }
    check_liberty $libraries $cells
    set typical [lsearch -inline -glob $libraries *_tt_*]
    if {$typical eq ""} {
        fail "no typical (tt) Liberty in [file join ${-build} lib]"
    }
    if {![file isfile ${-template}]} {
        fail "no template at ${-template}"
    }

    # Elaborate the RTL
    elaborate ${-rtl} ${-top} $typical ${-netlist} $cells {*}$ties

    # Copy the kit's platform and put FLANK's cells and files over it
    #   A failure removes the half-written copy.
    set scratch ${-out}.part
    file delete -force $scratch
    puts "block: copying ${-kit}"
    if {[catch {
        copy_kit ${-kit} $scratch
        set lef "VERSION 5.8 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n\n$site_group\n"
        foreach macro $macros {
            append lef "\n$macro\n"
        }
        append lef "\nEND LIBRARY\n"
        write_file [file join $scratch lef flank_hv.lef] $lef
        foreach path $libraries {
            file copy $path [file join $scratch lib]
        }
        foreach cell $cells {
            file copy [file join ${-build} gds $cell.gds] [file join $scratch gds]
        }
        foreach path $overlay {
            file copy -force $path $scratch
        }
        file copy -force ${-template} [file join $scratch template.tcl]
        check_config $scratch
    } message options]} {
        file delete -force $scratch
        return -options $options $message
    }

    # Replace the platform only once it is whole
    file delete -force ${-out}
    file rename $scratch ${-out}
    puts "block: wrote the platform ${-out} with [llength $cells] cells"
}

# Run OpenROAD-flow-scripts on the block and check its results
proc block::flow {arguments} {
    variable root
    global env
    set options [dict create -config [file join $root block config.mk] \
        -work [file join $root build block]]
    set options [characterize::options $options $arguments \
        "block.tcl flow ?-config FILE? ?-work DIR?"]
    dict with options {}
    if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
        fail "FLOW_HOME does not name OpenROAD-flow-scripts"
    }

    # Start from empty result folders
    foreach folder {logs objects reports results} {
        file delete -force [file join ${-work} $folder]
    }
    file mkdir ${-work}
    set log [file join ${-work} flow.log]
    set command [list make -C ${-work} -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file normalize ${-config}] FLANK_ROOT=$root finish]
    puts "block: running OpenROAD-flow-scripts, log in $log"
    flush stdout

    # Pass the flow's stage lines through and keep the rest in the log
    set handle [open $log w]
    set pipe [open |[concat $command [list < /dev/null 2>@1]] r]
    while {[gets $pipe line] >= 0} {
        puts $handle $line
        if {[regexp {^(Running \S+|Elapsed time|\[ERROR|Error)} $line]} {
            puts "block: $line"
            flush stdout
        }
    }
    close $handle
    if {[catch {close $pipe} message]} {
        fail "OpenROAD-flow-scripts failed (see $log)"
    }

    # Check the results that signoff reads
    set results [file join ${-work} results ihp-sg13g2 flank_block base]
    foreach name {6_final.odb 6_final.gds} {
        if {![file isfile [file join $results $name]] || [file size [file join $results $name]] == 0} {
            fail "the flow wrote no $name in $results"
        }
    }
    puts "block: wrote $results/6_final.odb and 6_final.gds"
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set step [lindex $::argv 0]
    if {$step ni {platform flow all}} {
        puts stderr "block: usage: block.tcl platform|flow|all ?OPTIONS?"
        exit 2
    }
    if {$step eq "all"} {
        set status [catch {block::platform {}; block::flow {}} message]
    } else {
        set status [catch {block::$step [lrange $::argv 1 end]} message]
    }
    if {$status} {
        flush stdout
        puts stderr "block: error: $message"
        exit 1
    }
}
