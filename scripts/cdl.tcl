# FLANK CDL netlist

# Write one CDL netlist of the cells from their schematics, or check one
#   tclsh scripts/cdl.tcl OUT.cdl CELL...
#   tclsh scripts/cdl.tcl -check CDL LEF_DIR CELL...
# The netlist is in the kit's own form: each MOS is an M element with the
# kit's model name, where the schematics call the models as X subcircuits,
# because the kit's run_lvs.py finds no reference circuit in the X form.
# Each .SUBCKT lists its inputs in the schematic's order, then Y, then VDD
# and VSS, with a *.PININFO line as sg13g2_stdcell.cdl has one. The check
# reads a CDL back and requires every cell, the same devices, sizes and nets
# as the cell's schematic, that port order, and the pins of the cell's LEF;
# a line that it cannot read fails it. Exit status 0 means written or
# matching; 1 a failure, named.

source [file join [file dirname [file normalize [info script]]] characterize.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set supplies {VDD VSS}
set output_pin Y

proc fail {message} {
    puts "cdl: FAIL: $message"
    exit 1
}

proc read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "no $what at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read the subcircuits of a SPICE or CDL text; returns a dict of name to {ports devices}
#   Each device is {name nets model parameters}, its name as written. Comments,
#   *.PININFO lines and blank lines are skipped; any other line that is no
#   .SUBCKT, .ENDS or device line inside a subcircuit fails.
proc read_subcircuits {text path} {
    set circuits {}
    set current ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && $current eq "" && [llength $words] >= 2} {
            set current [lindex $words 1]
            if {[dict exists $circuits $current]} {
                fail "$path line $number: subcircuit $current is defined twice"
            }
            dict set circuits $current [list [lrange $words 2 end] {}]
        } elseif {$keyword eq ".ends" && $current ne ""} {
            set current ""
        } elseif {$current ne "" && [regexp -nocase {^([mx])\S*$} [lindex $words 0]] && [llength $words] >= 6} {
            set parameters {}
            foreach word [lrange $words 6 end] {
                if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
                    fail "$path line $number: cannot read the parameter '$word'"
                }
                dict set parameters [string tolower $name] $value
            }
            set devices [lindex [dict get $circuits $current] 1]
            lappend devices [list [lindex $words 0] [lrange $words 1 4] [lindex $words 5] $parameters]
            dict set circuits $current [list [lindex [dict get $circuits $current] 0] $devices]
        } else {
            fail "$path line $number: cannot read '$line'"
        }
    }
    if {$current ne ""} {
        fail "$path: subcircuit $current has no .ENDS"
    }
    return $circuits
}

# Give a length parameter in metres, so that 1.0u and 1000.00n compare equal
proc length_value {text} {
    if {[catch {characterize::spice_value $text length} value]} {
        fail "cannot read the length '$text'"
    }
    return $value
}

# Name a schematic's X device as an M element: XMN -> MN, XN1 -> MN1
proc element_name {name} {
    set bare [string range $name 1 end]
    return [expr {[string match -nocase m* $bare] ? $bare : "M$bare"}]
}

# Check a cell's ports against the documented order; returns the problems
proc port_order_problems {cell ports} {
    global supplies output_pin
    set problems {}
    set outputs [lsearch -all -inline -exact $ports $output_pin]
    set inputs [lmap port $ports {expr {$port in [concat $supplies $output_pin] ? [continue] : $port}}]
    set expected [concat $inputs $outputs $supplies]
    if {$ports ne $expected} {
        lappend problems "$cell has the ports {$ports}, not the inputs, then $output_pin, then VDD and VSS: {$expected}"
    }
    return $problems
}

# Read the schematic of each cell; returns a dict of cell to {ports devices}
proc read_schematics {cells} {
    global root
    set schematics {}
    foreach cell $cells {
        set path [file join $root cells $cell $cell.spice]
        set circuits [read_subcircuits [read_text $path schematic] $path]
        if {![dict exists $circuits $cell]} {
            fail "$path defines no subcircuit $cell"
        }
        dict set schematics $cell [dict get $circuits $cell]
    }
    return $schematics
}

# Write the CDL netlist
proc write_cdl {out cells} {
    global supplies output_pin
    set text "* FLANK flank_hv cells, CDL netlist\n"
    append text "* Written by scripts/cdl.tcl from cells/CELL/CELL.spice; do not edit.\n"
    append text "* Ports: the inputs, then $output_pin, then [join $supplies { and }].\n"
    dict for {cell circuit} [read_schematics $cells] {
        lassign $circuit ports devices
        foreach problem [port_order_problems $cell $ports] {
            fail $problem
        }
        append text "\n.SUBCKT $cell [join $ports { }]\n"
        set pins [lmap port $ports {
            set direction [expr {$port in $supplies ? "B" : $port eq $output_pin ? "O" : "I"}]
            set pin $port:$direction
        }]
        append text "*.PININFO [join $pins { }]\n"
        foreach device $devices {
            lassign $device name nets model parameters
            if {![string match -nocase x* $name]} {
                fail "the schematic of $cell has the device $name, which is no X call of a kit model"
            }
            set words [list [element_name $name] {*}$nets $model m=1]
            dict for {key value} $parameters {
                lappend words $key=$value
            }
            append text "[join $words { }]\n"
        }
        append text ".ENDS\n"
    }
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
    puts "cdl: wrote [llength $cells] cells into $out"
}

# Read the pins of each MACRO of the LEF files in a folder; returns a dict of cell to pins
proc lef_pins {lef_dir cells} {
    set pins {}
    foreach cell $cells {
        set path [file join $lef_dir $cell.lef]
        set found {}
        set inside 0
        foreach line [split [read_text $path LEF] "\n"] {
            if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
                set inside [expr {$name eq $cell}]
            } elseif {$inside && [regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
                lappend found $pin
            }
        }
        if {[llength $found] == 0} {
            fail "$path has no pin of MACRO $cell"
        }
        dict set pins $cell [lsort -unique $found]
    }
    return $pins
}

# Check a CDL against the schematics and the LEF
proc check_cdl {path lef_dir cells} {
    set circuits [read_subcircuits [read_text $path CDL] $path]
    set schematics [read_schematics $cells]
    set pins [lef_pins $lef_dir $cells]
    set problems {}
    foreach cell $cells {
        if {![dict exists $circuits $cell]} {
            lappend problems "$path has no subcircuit $cell"
            continue
        }
        lassign [dict get $circuits $cell] ports devices
        lassign [dict get $schematics $cell] schematic_ports schematic_devices
        lappend problems {*}[port_order_problems $cell $ports]
        if {$ports ne $schematic_ports} {
            lappend problems "$cell has the ports {$ports} in the CDL and {$schematic_ports} in its schematic"
        }
        if {[lsort $ports] ne [dict get $pins $cell]} {
            lappend problems "$cell has the ports {[lsort $ports]} in the CDL and the pins {[dict get $pins $cell]} in its LEF"
        }

        # Compare the devices by element name, nets, model and sizes
        set expected [lsort [lmap device $schematic_devices {
            lassign $device name nets model parameters
            list [element_name $name] $nets $model [lsort -stride 2 [dict map {key value} $parameters {
                expr {$key in {w l} ? [length_value $value] : $value}
            }]]
        }]]
        set found [lsort [lmap device $devices {
            lassign $device name nets model parameters
            if {![string match -nocase m* $name]} {
                lappend problems "$cell has the device $name in the CDL, which is no M element"
            }
            if {[dict exists $parameters m] && [dict get $parameters m] ne "1"} {
                lappend problems "$cell has $name with m=[dict get $parameters m] in the CDL"
            }
            set parameters [dict remove $parameters m]
            list $name $nets $model [lsort -stride 2 [dict map {key value} $parameters {
                expr {$key in {w l} ? [length_value $value] : $value}
            }]]
        }]]
        if {$found ne $expected} {
            lappend problems "$cell has the devices {$found} in the CDL and {$expected} in its schematic"
        }
    }
    if {[llength $problems] > 0} {
        fail [join $problems "; "]
    }
    puts "cdl: $path matches the schematics and the LEF of [llength $cells] cells"
}

# Run as asked
if {[lindex $argv 0] eq "-check"} {
    if {[llength $argv] < 4} {
        fail "usage: tclsh scripts/cdl.tcl -check CDL LEF_DIR CELL..."
    }
    check_cdl [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]
} else {
    if {[llength $argv] < 2} {
        fail "usage: tclsh scripts/cdl.tcl OUT.cdl CELL..."
    }
    write_cdl [lindex $argv 0] [lrange $argv 1 end]
}
