# BUFBD study checks against a second calculation

source [file join [file dirname [file normalize [info script]]] run_deck.tcl]

namespace eval checks {
    variable root $characterize::root

    # Point of the power check: corner, load (pF) and clock (Hz) of study/clock.sp
    variable corner tt
    variable load_pf 3
    variable frequency 100e6

    # Largest share by which the simulated power may differ from C x swing x VDD x f
    variable tolerance 0.05
}

# Stop with a message
proc checks::fail {message} {
    characterize::fail $message
}

# Compare one buffer's power with C x swing x VDD x f; returns the hand figure (mW) and the share
#   A swing or power that is not positive stops the check, so a sign error
#   cannot pass as agreement.
proc checks::power_agreement {label power_mw swing vdd load_pf frequency} {
    variable tolerance
    if {$swing <= 0.0 || $power_mw <= 0.0} {
        fail "$label: swing $swing V and power $power_mw mW must both be positive"
    }
    set hand [expr {$load_pf * 1e-12 * $swing * $vdd * $frequency * 1e3}]
    set share [expr {($power_mw - $hand) / $hand}]
    if {abs($share) > $tolerance} {
        fail [format "%s: %.4g mW simulated against %.4g mW from C x swing x VDD x f, %.2f%% apart (limit %g%%)" \
            $label $power_mw $hand [expr {$share * 100}] [expr {$tolerance * 100}]]
    }
    return [list $hand $share]
}

# Run the 100 MHz deck and check each buffer's power
proc checks::power {work config} {
    variable corner
    variable load_pf
    variable frequency
    set point [study::corner $config $corner]
    set vdd [dict get $point vdd]
    set body [study::deck_body [file join $study::root study clock.sp]]
    set deck [study::deck_text "100 MHz power check" $point [study::netlists] $body [list cload_pf $load_pf]]
    set names {}
    foreach {cell prefix} $study::buffers {
        lappend names ${prefix}_swing_v ${prefix}_power_mw
    }
    puts "checks: running study/clock.sp at $corner, $load_pf pF"
    flush stdout
    set values [study::run [file join $work power] $deck $names]
    set lines {}
    foreach {cell prefix} $study::buffers {
        set swing [dict get $values ${prefix}_swing_v]
        set power [dict get $values ${prefix}_power_mw]
        lassign [power_agreement $cell $power $swing $vdd $load_pf $frequency] hand share
        lappend lines [format "%-9s %9.4f %12.4f %14.4f %10.2f" $cell $swing $power $hand [expr {$share * 100}]]
    }
    set text [format "%-9s %9s %12s %14s %10s\n" cell "swing (V)" "power (mW)" "C sw VDD f" "diff (%)"]
    append text "[join $lines \n]\n"
    return $text
}

# Run the 3 pF rise with and without the island diode; returns the table
#   The extracted netlist has no NWell junction on the island, so the
#   transient benches leave its charge out. This run shows what it adds.
proc checks::diode_rise {work config gds} {
    variable corner
    variable load_pf
    set point [study::corner $config $corner]
    lassign [study::island_size $gds BUFBD_X2] area perimeter
    set netlists [study::netlists]
    set plain [lindex $netlists 0]
    file mkdir $work
    set with [study::diode_netlist $plain BUFBD_X2 [file join $work BUFBD_X2_diode.spice] $area $perimeter]
    set body [study::deck_body [file join $study::root study edges.sp]]
    set text [format "%-22s %10s %10s %14s\n" "BUFBD_X2 at $load_pf pF" "rise (ns)" "fall (ns)" "island low (V)"]
    foreach {label first} [list "without island diode" $plain "with island diode" $with] {
        set deck [study::deck_text "3 pF edges, $label" $point [lreplace $netlists 0 0 $first] $body [list cload_pf $load_pf]]
        puts "checks: running study/edges.sp at $corner, $load_pf pF, $label"
        flush stdout
        set values [study::run [file join $work [string map {" " _} $label]] $deck {bufbd_rise_ns bufbd_fall_ns bufbd_island_min_v}]
        append text [format "%-22s %10.4f %10.4f %14.4f\n" $label [dict get $values bufbd_rise_ns] \
            [dict get $values bufbd_fall_ns] [dict get $values bufbd_island_min_v]]
    }
    return $text
}

# Run both and write the report
proc checks::main {arguments} {
    variable root
    set options [dict create -config [file join $root signoff flank.toml] -work [file join $root build study checks] \
        -out [file join $root build study checks.txt] -gds [file join $root build gds BUFBD_X2.gds]]
    set options [characterize::options $options $arguments "checks.tcl ?-config FILE? ?-work DIR? ?-out FILE? ?-gds FILE?"]
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set work [file normalize [dict get $options -work]]
    file delete -force $work
    set config [dict get $options -config]

    # Check the power, then show the island diode on the rise
    set text "Power at 100 MHz against C x swing x VDD x f\n[power $work $config]\n"
    append text "Rise with the island's diode to the substrate\n[diode_rise [file join $work diode] $config [dict get $options -gds]]"
    set path [dict get $options -out]
    characterize::write_file $path $text
    puts -nonewline $text
    puts "checks: wrote $path"
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {checks::main $::argv} message]} {
        puts stderr "checks: error: $message"
        exit 1
    }
}
