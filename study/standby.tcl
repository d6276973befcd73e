# Standby bench of BUFBD_X2, BUF_X3 and BUF_X2

source [file join [file dirname [file normalize [info script]]] bufbd_dc.tcl]
source [file join [file dirname [file normalize [info script]]] run_deck.tcl]

namespace eval standby {
    variable root $characterize::root

    # Simulator settings of every run
    #   ngspice puts gmin across each of the four junctions of the kit's
    #   diode card, 1 pA per volt at its default, which would swamp the
    #   island diode's own femtoamperes at tt. It is set far below, and PSP
    #   ignores it.
    variable settings ".option reltol=1e-6 abstol=1e-16 gmin=1e-20"

    # Input states, each with A as a share of VDD
    variable states {low 0 high 1}

    # Decay after A falls: the band around the DC island voltage, the run's
    # length and its largest step, and the share of the run at its end over
    # which the supply current is averaged
    variable decay_band 0.01
    variable decay_stop 200e-3
    variable decay_step 2e-3
    variable end_share 0.05

    # Run from the DC island voltage with A low, and its largest step
    variable hold_stop 10e-3
    variable hold_step 100e-6

    # Largest share by which a transient's standby current may differ from DC
    variable tolerance 0.01
}

# Stop with a message
proc standby::fail {message} {
    characterize::fail $message
}

# Write the deck of one cell's operating point; returns it and the figures it prints
#   For BUFBD_X2 it also prints MP's junction figures, and the island diode's
#   current where the netlist carries the diode.
proc standby::op_deck {header file cell device state level vdd diode} {
    variable settings
    set text "* $cell standby operating point, A $state[expr {$diode ? ", island diode" : ""}]\n"
    append text ".include $header\n.include $file\n"
    append text "xdut A Y VDD VSS $cell\nvvdd VDD 0 $vdd\nvvss VSS 0 0\n"
    append text [format "va A 0 %.10g\n" [expr {$level * $vdd}]]
    append text "$settings\n.control\nset numdgt=10\nop\n"
    if {$cell eq "BUFBD_X2"} {
        append text [bufbd_dc::figure_lines $device {A Y VDD VSS}]
        set names [bufbd_dc::figures $device]
    } else {
        append text "let supply_current = -i(vvdd)\n"
        set names supply_current
    }
    if {$diode} {
        append text "let diode_current = i(v.xdut.$study::diode_source)\n"
        lappend names diode_current
    }
    append text "print [join $names] > values.txt\nquit\n.endc\n.end\n"
    return [list $text $names]
}

# Run one deck in a folder and read its figures
#   An operating point that ngspice reached only by its transient fallback
#   may leave the island unsettled, so it stops the bench.
proc standby::run {folder deck names} {
    characterize::write_run $folder $deck
    if {[string match "*Transient op started*" [characterize::run_ngspice $folder]]} {
        fail "the operating point in $folder converged only by ngspice's transient fallback"
    }
    return [characterize::read_values [file join $folder values.txt] $names]
}

# Write the deck of BUFBD_X2 alone in a long transient
#   With an edge, A starts high and falls at 1 ns; without one, A stays low
#   and the island starts from the DC voltage.
proc standby::transient_deck {header file vdd edge island stop step} {
    variable settings
    variable decay_band
    variable end_share
    set text "* BUFBD_X2 island transient, [expr {$edge ? "after A falls" : "from the DC island voltage"}]\n"
    append text ".include $header\n.include $file\n"
    append text "xdut A Y vbd VSS BUFBD_X2\nvbd vbd 0 $vdd\nvvss VSS 0 0\n"
    if {$edge} {
        append text [format "va A 0 pwl(0 %.10g 1n %.10g 1.1n 0)\n" $vdd $vdd]
    } else {
        append text "va A 0 0\n"
        append text [format ".ic v(xdut.island)=%.10g\n" $island]
    }
    append text "$settings\n.control\nset numdgt=10\n"
    append text [format "tran 1n %.10g 0 %.10g\n" $stop $step]
    set names {end_island end_current}
    if {$edge} {
        append text [format "meas tran decay_s when v(xdut.island)=%.10g cross=last\n" [expr {$island * (1.0 + $decay_band)}]]
        append text "meas tran peak_island max v(xdut.island)\n"
        lappend names decay_s peak_island
    }
    append text [format "meas tran end_island find v(xdut.island) at=%.10g\n" $stop]
    append text [format "meas tran end_supply avg i(vbd) from=%.10g to=%.10g\n" [expr {$stop * (1.0 - $end_share)}] $stop]
    append text "let end_current = -end_supply\n"
    append text "print [join $names] > values.txt\nquit\n.endc\n.end\n"
    return [list $text $names]
}

# Compare a transient's standby current with the DC one; returns the check's text
proc standby::agreement {label transient dc} {
    variable tolerance
    if {$dc <= 0.0} {
        fail "the DC standby current of BUFBD_X2 with A low is [bufbd_dc::picoamperes $dc] pA, not drawn from VDD"
    }
    set difference [expr {($transient - $dc) / $dc}]
    set text [format "%s: %s pA at its end against %s pA at DC, difference %.2g%% (limit %g%%)" \
        $label [bufbd_dc::picoamperes $transient] [bufbd_dc::picoamperes $dc] \
        [expr {$difference * 100}] [expr {$tolerance * 100}]]
    if {abs($difference) > $tolerance} {
        fail "the transient disagrees with the operating point: $text"
    }
    return $text
}

# Run every state with and without the island diode, then the two transients
proc standby::main {arguments} {
    global env
    variable root
    variable states
    variable decay_stop
    variable decay_step
    variable hold_stop
    variable hold_step

    # Read the options, from signoff's variables where it runs the bench
    set defaults [dict create -header "" -netlist "" -work "" -vdd "" -corner "" \
        -config [file join $root signoff flank.toml] -gds [file join $root build gds BUFBD_X2.gds]]
    set options [study::bench_options $defaults \
        {-header SIGNOFF_HEADER -netlist SIGNOFF_NETLIST -work SIGNOFF_DIR -vdd SIGNOFF_VDD -corner SIGNOFF_CORNER} $arguments \
        "standby.tcl ?-corner NAME? ?-header FILE -vdd VOLTS? ?-netlist FILE? ?-work DIR? ?-config FILE? ?-gds FILE?"]
    set corner [dict get $options -corner]
    set work [dict get $options -work]
    if {$work eq ""} {
        set work [file join $root build study standby $corner]
    }
    set work [file normalize $work]
    file mkdir $work
    lassign [study::bench_inputs $options $work] header vdd netlist

    # Split the netlist and check each buffer
    set files [study::bench_cells $netlist [file join $work cells]]
    set plain [dict get $files BUFBD_X2]
    set device [bufbd_dc::island_pmos $plain]
    puts "standby: $corner at $vdd V, MP of BUFBD_X2 is [join [dict get $device names] { and }]"

    # Add the island diode, sized from the GDS
    lassign [study::island_size [dict get $options -gds] BUFBD_X2] area perimeter
    set diode_file [study::diode_netlist $plain BUFBD_X2 [file join $work cells BUFBD_X2_diode.spice] $area $perimeter]
    puts [format "standby: island of %.4g um2 and %.4g um of edge, from %s" $area $perimeter [dict get $options -gds]]
    flush stdout

    # Run each state, BUFBD_X2 with the island diode and without it
    set results [dict create]
    foreach {state level} $states {
        set runs [list bufbd diode BUFBD_X2 $diode_file 1 bufbd nodiode BUFBD_X2 $plain 0 \
            buf3 plain BUF_X3 [dict get $files BUF_X3] 0 buf2 plain BUF_X2 [dict get $files BUF_X2] 0]
        foreach {prefix variant cell path diode} $runs {
            lassign [op_deck $header $path $cell $device $state $level $vdd $diode] deck names
            set values [run [file join $work ${state}_${prefix}_$variant] $deck $names]
            if {$cell eq "BUFBD_X2"} {
                dict set values junction [dict get [bufbd_dc::junction $device $values] sum]
            }
            dict set results $state $prefix $variant $values
        }
        set with [dict get $results $state bufbd diode]
        set without [dict get $results $state bufbd nodiode]
        puts [format "standby: A %s: BUFBD_X2 %s pA with the island diode (island %.4f V, diode %s pA, MP's source junction %s pA), %s pA without it (island %.4f V); BUF_X3 %s pA; BUF_X2 %s pA" \
            $state [bufbd_dc::picoamperes [dict get $with supply_current]] [dict get $with voltage_island] \
            [bufbd_dc::picoamperes [dict get $with diode_current]] [bufbd_dc::picoamperes [dict get $with junction]] \
            [bufbd_dc::picoamperes [dict get $without supply_current]] [dict get $without voltage_island] \
            [bufbd_dc::picoamperes [dict get $results $state buf3 plain supply_current]] \
            [bufbd_dc::picoamperes [dict get $results $state buf2 plain supply_current]]]
        flush stdout
    }

    # Run the decay after A falls and the hold at the DC island voltage, each ending at the DC current
    set low [dict get $results low bufbd diode]
    set island [dict get $low voltage_island]
    set transients [dict create]
    foreach {name edge stop step label} [list decay 1 $decay_stop $decay_step "decay run" \
            hold 0 $hold_stop $hold_step "run from the DC island voltage"] {
        lassign [transient_deck $header $diode_file $vdd $edge $island $stop $step] deck names
        set folder [file join $work $name]
        puts "standby: running the $label in $folder"
        flush stdout
        dict set transients $name [run $folder $deck $names]
        puts "standby: check, [agreement $label [dict get $transients $name end_current] [dict get $low supply_current]]"
        flush stdout
    }
    set decay [dict get $transients decay]

    # Print the figures
    foreach state {low high} {
        set with [dict get $results $state bufbd diode]
        set without [dict get $results $state bufbd nodiode]
        study::figure bufbd_idd_${state}_pa [expr {[dict get $with supply_current] * 1e12}]
        study::figure buf3_idd_${state}_pa [expr {[dict get $results $state buf3 plain supply_current] * 1e12}]
        study::figure buf2_idd_${state}_pa [expr {[dict get $results $state buf2 plain supply_current] * 1e12}]
        study::figure bufbd_junction_${state}_pa [expr {[dict get $with junction] * 1e12}]
        study::figure bufbd_island_${state}_v [dict get $with voltage_island]
        study::figure bufbd_diode_${state}_pa [expr {[dict get $with diode_current] * 1e12}]
        study::figure bufbd_idd_nodiode_${state}_pa [expr {[dict get $without supply_current] * 1e12}]
        study::figure bufbd_island_nodiode_${state}_v [dict get $without voltage_island]
    }
    study::figure bufbd_decay_us [expr {([dict get $decay decay_s] - 1e-9) * 1e6}]
    study::figure bufbd_island_peak_v [dict get $decay peak_island]
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {standby::main $::argv} message]} {
        puts stderr "standby: error: $message"
        exit 1
    }
}
