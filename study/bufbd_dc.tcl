# BUFBD_X2 DC bench

source [file join [file dirname [file normalize [info script]]] .. scripts characterize.tcl]

namespace eval bufbd_dc {
    variable root $characterize::root

    # Simulator settings of every run
    #   The island carries currents far below a picoampere, so abstol sits well
    #   under them instead of at the default 1 pA.
    variable settings ".option reltol=1e-6 abstol=1e-18"

    # Input states, each with A as a share of VDD
    variable states {low 0 high 1}

    # Point of the second simulation, and the largest share by which it may differ
    variable check_corner tt
    variable check_state low
    variable tolerance 0.01

    # Figures that every bench run prints, the node voltages, the supply current
    # and each finger's junction currents
    variable voltages {voltage_island voltage_output voltage_gate voltage_supply voltage_other supply_current}
    variable junctions {ijsbot ijssti ijsgat ijdbot ijdsti ijdgat}
}

# Stop with a message
proc bufbd_dc::fail {message} {
    characterize::fail $message
}

# Split an instance line into its name, nodes and parameters
proc bufbd_dc::instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set nodes {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend parameters $word
        } else {
            lappend nodes $word
        }
    }
    return [list [lindex $words 0] $nodes $parameters]
}

# Write the deck of an operating point at the start of a rise
#   Y is held at 0 V and A at VDD, so the first stage's output is low.
#   head holds the models or their include, lines the control lines that
#   make the figures, and names the figures printed to values.txt.
proc bufbd_dc::rise_start_deck {title head netlist vdd lines names} {
    set text "* $title\n$head\n.include $netlist\n"
    append text "xdut A Y VDD VSS BUFBD_X2\nvvdd VDD 0 $vdd\nvvss VSS 0 0\nva A 0 $vdd\nvy Y 0 0\n"
    append text ".option reltol=1e-6 abstol=1e-16\n.control\nset numdgt=10\nop\n$lines"
    append text "print [join $names] > values.txt\nquit\n.endc\n.end\n"
    return $text
}

# Find MP, the sg13_hv_pmos with VDD on a source or drain and its bulk on island
#   Magic writes each finger of MP as a device of its own, so several matches
#   are taken as one MP only when they share the gate and both diffusion nets.
proc bufbd_dc::island_pmos {path} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set fingers {}
    foreach line $lines {
        lassign [instance $line] name nodes parameters
        if {![string match -nocase x* $name]} {
            continue
        }
        if {[llength $nodes] != 5 || [string tolower [lindex $nodes end]] ne "sg13_hv_pmos"} {
            continue
        }
        lassign $nodes drain gate source bulk
        if {$bulk eq "island" && "VDD" in [list $drain $source]} {
            lappend fingers [dict create name $name drain $drain gate $gate \
                source $source bulk $bulk parameters $parameters]
        }
    }
    if {[llength $fingers] == 0} {
        fail "$path holds no sg13_hv_pmos with VDD on its source or drain and its bulk on island"
    }

    # Check that every match is a finger of the first
    set first [lindex $fingers 0]
    set names {}
    foreach finger $fingers {
        lappend names [dict get $finger name]
    }
    foreach finger [lrange $fingers 1 end] {
        if {[dict get $finger gate] ne [dict get $first gate]
                || [lsort [list [dict get $finger drain] [dict get $finger source]]]
                ne [lsort [list [dict get $first drain] [dict get $first source]]]} {
            fail "$path holds [llength $fingers] sg13_hv_pmos with VDD on a source or drain and the bulk on island ([join $names {, }]), which are not fingers of one device"
        }
    }
    set other [expr {[dict get $first drain] eq "VDD" ? [dict get $first source] : [dict get $first drain]}]
    return [dict create names $names gate [dict get $first gate] other $other fingers $fingers]
}

# Name a node of the cell as the bench sees it
proc bufbd_dc::voltage {node ports} {
    if {$node in $ports} {
        return "v($node)"
    }
    return "v(xdut.$node)"
}

# List the figures of a bench run
proc bufbd_dc::figures {device} {
    variable voltages
    variable junctions
    set names $voltages
    foreach finger [dict get $device fingers] {
        foreach figure $junctions {
            lappend names "[string tolower [dict get $finger name]]_$figure"
        }
    }
    return $names
}

# Write the bench deck of one corner and input state
proc bufbd_dc::bench_deck {netlist ports device corner state level} {
    variable settings
    set vdd [dict get $corner vdd]
    set text "* BUFBD_X2 DC operating point, [dict get $corner name], A $state\n"
    append text "[characterize::model_lines $corner]\n.temp [dict get $corner temp]\n"
    append text ".include $netlist\n"
    append text "xdut [join $ports] BUFBD_X2\n"
    append text "vvdd VDD 0 $vdd\nvvss VSS 0 0\nva A 0 [expr {$level * $vdd}]\n"
    append text "$settings\n.control\nset numdgt=10\nop\n"
    append text [figure_lines $device $ports]
    append text "print [figures $device] > values.txt\nquit\n.endc\n.end\n"
    return $text
}

# Write the control lines of every figure of an operating point
#   The deck names its cell xdut, its supply source vvdd and its nodes after
#   the ports, and PSP gives each finger's junction figures.
proc bufbd_dc::figure_lines {device ports} {
    variable junctions
    set text "let voltage_island = [voltage island $ports]\n"
    append text "let voltage_output = v(Y)\n"
    append text "let voltage_gate = [voltage [dict get $device gate] $ports]\n"
    append text "let voltage_supply = v(VDD)\n"
    append text "let supply_current = -i(vvdd)\n"
    append text "let voltage_other = [voltage [dict get $device other] $ports]\n"
    foreach finger [dict get $device fingers] {
        set name [string tolower [dict get $finger name]]
        foreach figure $junctions {
            append text "let ${name}_$figure = @n.xdut.$name.nsg13_hv_pmos\[$figure\]\n"
        }
    }
    return $text
}

# Sum the junction figures of MP's VDD terminals, forward current into the island (A)
#   PSP swaps source and drain of a PMOS whose source lies below its drain and
#   then reports its ijs figures for the terminal that acts as source.
proc bufbd_dc::junction {device values} {
    set supply [dict get $values voltage_supply]
    set other [dict get $values voltage_other]
    set current [dict create bottom 0.0 sti 0.0 gate 0.0]
    foreach finger [dict get $device fingers] {
        if {[dict get $finger source] eq "VDD"} {
            set prefix [expr {$supply >= $other ? "ijs" : "ijd"}]
        } else {
            set prefix [expr {$other < $supply ? "ijs" : "ijd"}]
        }
        set name [string tolower [dict get $finger name]]
        foreach {part suffix} {bottom bot sti sti gate gat} {
            dict set current $part [expr {[dict get $current $part] + [dict get $values ${name}_$prefix$suffix]}]
        }
    }
    dict set current sum [expr {[dict get $current bottom] + [dict get $current sti] + [dict get $current gate]}]
    return $current
}

# Write the deck of MP alone at the bench's standby point
#   The terminal that the bench ties to Y is held at the island voltage
#   instead, so that neither its junction nor its GIDL current, of the same
#   size at Y = 0 V, reaches the bulk source, which then carries the VDD
#   junction alone. i(vbulk) is positive for current that leaves MP's bulk,
#   that is forward current from VDD into the island.
proc bufbd_dc::alone_deck {device corner values} {
    variable settings
    set vdd [dict get $corner vdd]
    set island [dict get $values voltage_island]
    set text "* BUFBD_X2 MP alone at the standby point, [dict get $corner name]\n"
    append text "[characterize::model_lines $corner]\n.temp [dict get $corner temp]\n"
    foreach finger [dict get $device fingers] {
        set drain [expr {[dict get $finger drain] eq "VDD" ? "supply" : "opposite"}]
        set source [expr {[dict get $finger source] eq "VDD" ? "supply" : "opposite"}]
        append text "[dict get $finger name] $drain gate $source bulk sg13_hv_pmos [join [dict get $finger parameters]]\n"
    }
    append text "vsupply supply 0 $vdd\n"
    append text [format "vopposite opposite 0 %.10g\n" $island]
    append text [format "vgate gate 0 %.10g\n" [dict get $values voltage_gate]]
    append text [format "vbulk bulk 0 %.10g\n" $island]
    append text "$settings\n.control\nset numdgt=10\nop\n"
    append text "let bulk_current = i(vbulk)\nprint bulk_current > values.txt\nquit\n.endc\n.end\n"
    return $text
}

# Format a current in picoamperes
proc bufbd_dc::picoamperes {current} {
    return [format %.4g [expr {$current * 1e12}]]
}

# Run every corner and state, check one point against MP alone, write the table
proc bufbd_dc::main {arguments} {
    variable root
    variable states
    variable check_corner
    variable check_state
    variable tolerance

    # Read the options
    set options [dict create -netlist [file join $root build extracted BUFBD_X2.spice] \
        -config [file join $root signoff flank.toml] -work [file join $root build study bufbd_dc] \
        -out [file join $root build study bufbd_dc.txt]]
    set options [characterize::options $options $arguments \
        "bufbd_dc.tcl ?-netlist FILE? ?-config FILE? ?-work DIR? ?-out FILE?"]
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }

    # Read the corners, the netlist and MP
    set corners [characterize::read_corners [dict get $options -config]]
    set netlist [file normalize [dict get $options -netlist]]
    set ports [characterize::read_netlist $netlist BUFBD_X2]
    if {[lsort $ports] ne [lsort {A Y VDD VSS}]} {
        fail "$netlist: BUFBD_X2 has ports $ports, expected A, Y, VDD and VSS"
    }
    set device [island_pmos $netlist]
    puts "bufbd_dc: $netlist, MP is [join [dict get $device names] { and }], gate [dict get $device gate],\
        from VDD to [dict get $device other], bulk island"
    flush stdout

    # Run every corner in both input states
    set work [dict get $options -work]
    file delete -force $work
    set rows {}
    foreach corner $corners {
        foreach {state level} $states {
            set label "[dict get $corner name], A $state"
            set folder [file join $work "[dict get $corner name]_$state"]
            characterize::write_run $folder [bench_deck $netlist $ports $device $corner $state $level]
            puts "bufbd_dc: $label: running ngspice in $folder"
            flush stdout
            set values [characterize::run_values $folder [figures $device]]
            set current [junction $device $values]
            puts [format "bufbd_dc: %s: island %.4f V, Y %.4f V, VDD current %s pA, MP's source junction %s pA forward into the island" \
                $label [dict get $values voltage_island] [dict get $values voltage_output] \
                [picoamperes [dict get $values supply_current]] [picoamperes [dict get $current sum]]]
            flush stdout
            lappend rows [list $corner $state $values $current]
        }
    }

    # Check the standby point with MP alone
    #   A hand calculation from the card gives only JUNCAP2's ideal term,
    #   (AS Jbot + (PS - W) Jsti + W Jgat) (exp((VDD - Visland) / phiT) - 1),
    #   whose ideality JUNCAP2 fixes at one and whose densities scale from TRJ
    #   as ni squared. The card sets Jgat to zero, so the gate-edge component is
    #   all SRH and trap-assisted current, and those terms add a sizeable share
    #   to the other two at this forward bias. The hand figure would fall short
    #   by that share, so MP is simulated alone instead.
    set found {}
    foreach row $rows {
        if {[dict get [lindex $row 0] name] eq $check_corner && [lindex $row 1] eq $check_state} {
            set found $row
        }
    }
    if {$found eq ""} {
        fail "[dict get $options -config] names no corner $check_corner"
    }
    lassign $found corner state values current
    set folder [file join $work alone]
    characterize::write_run $folder [alone_deck $device $corner $values]
    puts "bufbd_dc: [dict get $corner name], A $state: running MP alone in $folder"
    flush stdout
    set alone [dict get [characterize::run_values $folder bulk_current] bulk_current]
    set bench [dict get $current sum]
    if {$bench == 0.0} {
        fail "the bench gives no current through MP's source junction at [dict get $corner name], A $state"
    }
    set difference [expr {($alone - $bench) / abs($bench)}]
    set check [format "check at %s, A %s: MP alone draws %s pA from its bulk source, the bench sums %s pA, difference %.2g%% (limit %g%%)" \
        [dict get $corner name] $state [picoamperes $alone] [picoamperes $bench] \
        [expr {$difference * 100}] [expr {$tolerance * 100}]]
    puts "bufbd_dc: $check"
    flush stdout
    if {abs($difference) > $tolerance} {
        fail "MP alone disagrees with the bench: $check"
    }

    # Write the table
    set text "BUFBD_X2 DC operating points from $netlist\n"
    append text "VDD is the current that the cell draws from its supply (pA). Junction currents flow forward\n"
    append text "from MP's VDD terminal into the island (pA), from PSP's ijsbot, ijssti and ijsgat.\n\n"
    append text [format "%-6s %7s %8s %-5s %10s %8s %11s %11s %11s %11s %11s\n" corner "VDD (V)" "temp (C)" A \
        "island (V)" "Y (V)" "VDD (pA)" "bottom" "STI edge" "gate edge" "sum"]
    foreach row $rows {
        lassign $row corner state values current
        append text [format "%-6s %7.2f %8.0f %-5s %10.4f %8.4f %11s %11s %11s %11s %11s\n" \
            [dict get $corner name] [dict get $corner vdd] [dict get $corner temp] $state \
            [dict get $values voltage_island] [dict get $values voltage_output] \
            [picoamperes [dict get $values supply_current]] \
            [picoamperes [dict get $current bottom]] [picoamperes [dict get $current sti]] \
            [picoamperes [dict get $current gate]] [picoamperes [dict get $current sum]]]
    }
    append text "\n[string toupper [string index $check 0]][string range $check 1 end]\n"
    set path [dict get $options -out]
    characterize::write_file $path $text
    puts -nonewline $text
    puts "bufbd_dc: wrote $path"
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bufbd_dc::main $::argv} message]} {
        puts stderr "bufbd_dc: error: $message"
        exit 1
    }
}
