# FLANK block platform and flow

source [file join [file dirname [file normalize [info script]]] characterize.tcl]
source [file join [file dirname [file normalize [info script]]] liberty.tcl]
source [file join [file dirname [file normalize [info script]]] platform.tcl]

namespace eval block {
    variable root $characterize::root

}

# Stop with a message
proc block::fail {message} {
    characterize::fail $message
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
        set text [expr {[file exists $log] ? [platform::read_file $log "Yosys log"] : $message}]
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
    set text [platform::read_file $netlist.part "netlist"]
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
    platform::write_file $netlist $text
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

# Build the platform overlay and the block's netlist
proc block::platform {arguments} {
    variable root
    global env

    # Read the options
    #   The library is the release folder that make dist writes, and the
    #   platform files come from its orfs/ folder unless -overlay names others.
    set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : ""}]
    set options [dict create -cells [file join $root cells library.tcl] \
        -library [file join $root build dist flank_hv] -rtl [file join $root block flank_block.v] \
        -top flank_block -overlay "" \
        -kit [file join $flow_home platforms ihp-sg13g2] \
        -out [file join $root build platform] \
        -netlist [file join $root build block flank_block.v] -tiehi "" -tielo ""]
    set options [characterize::options $options $arguments \
        "block.tcl platform ?-cells FILE? ?-library DIR? ?-rtl FILE? ?-top NAME? ?-overlay DIR? ?-kit DIR? ?-out DIR? ?-netlist FILE? ?-tiehi {CELL PORT}? ?-tielo {CELL PORT}?"]
    dict with options {}
    if {${-overlay} eq ""} {
        set -overlay [file join ${-library} orfs]
    }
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
    set config_text [platform::read_file $config "platform config.mk"]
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
    foreach cell $cells {
        platform::cell_macro [file join ${-library} lef] $cell
    }
    set libraries [lsort [glob -nocomplain -directory [file join ${-library} lib] *.lib]]
    if {[llength $libraries] == 0} {
        fail "no Liberty in [file join ${-library} lib]"
    }
    check_liberty $libraries $cells
    set typical [lsearch -inline -glob $libraries *_tt_*]
    if {$typical eq ""} {
        fail "no typical (tt) Liberty in [file join ${-library} lib]"
    }

    # Elaborate the RTL
    elaborate ${-rtl} ${-top} $typical ${-netlist} $cells {*}$ties

    # Make the platform with the release folder's own script
    puts "block: making the platform from ${-kit} and ${-library}"
    platform::make ${-kit} ${-library} ${-overlay} ${-out}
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
