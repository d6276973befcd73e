# BUFBD study checks against a second calculation

source [file join [file dirname [file normalize [info script]]] run_deck.tcl]
source [file join [file dirname [file normalize [info script]]] bufbd_dc.tcl]
source [file join [file dirname [file normalize [info script]]] rise_fit.tcl]

namespace eval checks {
    variable root $characterize::root

    # Point of the power check: corner, load (pF) and clock (Hz) of study/clock.sp
    variable corner tt
    variable load_pf 3
    variable frequency 100e6

    # Largest share by which the simulated power may differ from C x swing x VDD x f
    variable tolerance 0.05

    # Largest share by which the fitted A0 may differ from the drain current over the load
    variable slope_tolerance 0.25

    # Largest share by which the summed drain currents may differ from the current into Y
    variable sum_tolerance 0.02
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

# Find TP, the sg13_hv_pmos between the island and the output
proc checks::transmission_pmos {path output} {
    set found {}
    foreach line [characterize::file_lines $path] {
        lassign [bufbd_dc::instance $line] name nodes parameters
        lassign $nodes drain gate source bulk model
        if {![string match -nocase x* $name] || [llength $nodes] != 5 || [string tolower $model] ne "sg13_hv_pmos"} {
            continue
        }
        if {[lsort [list $drain $source]] eq [lsort [list island $output]]} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        fail "$path holds [llength $found] sg13_hv_pmos between island and $output, expected one"
    }
    return [lindex $found 0]
}

# Compare the fitted A0 with the drain current over the load; returns the share apart
#   Both must be positive, so a swapped sign cannot pass as agreement.
proc checks::slope_agreement {label fitted current load_pf} {
    variable slope_tolerance
    if {$fitted <= 0.0 || $current <= 0.0} {
        fail "$label: the fitted A0 ($fitted V/ns) and the drain current ($current A) must both be positive"
    }
    set hand [expr {$current / ($load_pf * 1e-12) * 1e-9}]
    set share [expr {($fitted - $hand) / $hand}]
    if {abs($share) > $slope_tolerance} {
        fail [format "%s: the fitted A0 is %.4g V/ns against %.4g V/ns from the drain current over the load, %.1f%% apart (limit %g%%)" \
            $label $fitted $hand [expr {$share * 100}] [expr {$slope_tolerance * 100}]]
    }
    return [list $hand $share]
}

# Check the sum of the drain currents against the current into Y
proc checks::sum_agreement {label summed output} {
    variable sum_tolerance
    if {$output <= 0.0 || abs($summed - $output) > $sum_tolerance * $output} {
        fail [format "%s: MP and TP carry %.5g A together but %.5g A flows into Y (limit %g%%)" \
            $label $summed $output [expr {$sum_tolerance * 100}]]
    }
}

# Check BUFBD_X2's fitted A0 against the drain currents of MP and TP at the start of the rise
#   The operating point holds Y at 0 V with A high, so the first stage's
#   output is low, and sums the drain currents of MP's fingers and TP.
proc checks::slope {work config} {
    variable corner
    variable load_pf
    set point [study::corner $config $corner]
    set vdd [dict get $point vdd]
    set netlists [study::netlists]
    set plain [lindex $netlists 0]
    set device [bufbd_dc::island_pmos $plain]
    set fingers [dict get $device names]
    set pass [transmission_pmos $plain [dict get $device other]]

    # Run the operating point
    set lines ""
    set names {}
    foreach name [concat $fingers [list $pass]] {
        set lower [string tolower $name]
        append lines "let ids_$lower = abs(@n.xdut.$lower.nsg13_hv_pmos\[ids\])\n"
        lappend names ids_$lower
    }
    append lines "let output_current = i(vy)\nlet island = v(xdut.island)\n"
    lappend names output_current island
    set deck [bufbd_dc::rise_start_deck "BUFBD_X2 at the start of the rise" \
        "[characterize::model_lines $point]\n.temp [dict get $point temp]" $plain $vdd $lines $names]
    puts "checks: running BUFBD_X2's operating point at $corner with Y at 0 V and A high"
    flush stdout
    set folder [file join $work slope_op]
    characterize::write_run $folder $deck
    characterize::run_ngspice $folder
    set values [characterize::read_values [file join $folder values.txt] $names]
    set mp 0.0
    foreach name $fingers {
        set mp [expr {$mp + [dict get $values ids_[string tolower $name]]}]
    }
    set tp [dict get $values ids_[string tolower $pass]]
    sum_agreement "BUFBD_X2 at the start of the rise" [expr {$mp + $tp}] [dict get $values output_current]

    # Fit the rise of the edge bench at the same point
    set body [study::deck_body [file join $study::root study edges.sp]]
    set deck [study::deck_text "edges for the A0 check" $point $netlists $body [list cload_pf $load_pf]]
    puts "checks: running study/edges.sp at $corner, $load_pf pF, for the rise-model fit"
    flush stdout
    set folder [file join $work slope_edges]
    study::run $folder $deck {bufbd_rise_ns}
    set columns [rise_fit::read_waves [file join $folder $rise_fit::data_file]]
    set figures [rise_fit::fit BUFBD_X2 [dict get $columns time] [dict get $columns v(xbd.inner)] [dict get $columns v(ybd)] $vdd]
    set fitted [dict get $figures a0_v_per_ns]
    lassign [slope_agreement "BUFBD_X2 at $corner, $load_pf pF" $fitted [expr {$mp + $tp}] $load_pf] hand share

    set text [format "%-28s %12s\n" "BUFBD_X2, $corner, $load_pf pF" value]
    append text [format "%-28s %12.4f\n" "MP drain current (mA)" [expr {$mp * 1e3}]]
    append text [format "%-28s %12.4f\n" "TP drain current (mA)" [expr {$tp * 1e3}]]
    append text [format "%-28s %12.4f\n" "current into Y (mA)" [expr {[dict get $values output_current] * 1e3}]]
    append text [format "%-28s %12.4f\n" "island (V)" [dict get $values island]]
    append text [format "%-28s %12.4f\n" "(MP + TP) / C (V/ns)" $hand]
    append text [format "%-28s %12.4f\n" "fitted A0 (V/ns)" $fitted]
    append text [format "%-28s %12.2f\n" "fitted over hand (%)" [expr {$share * 100}]]
    return $text
}

# Run both and write the report
proc checks::main {arguments} {
    variable root
    set options [dict create -config [file join $root signoff flank.toml] -work [file join $root build study checks] \
        -out [file join $root build study checks.txt] -gds [file join $root build gds BUFBD_X2.gds]]
    set options [study::script_options $options $arguments "checks.tcl ?-config FILE? ?-work DIR? ?-out FILE? ?-gds FILE?" ngspice]
    set work [dict get $options -work]
    set config [dict get $options -config]

    # Check the power, then show the island diode on the rise
    set text "Power at 100 MHz against C x swing x VDD x f\n[power $work $config]\n"
    append text "Rise with the island's diode to the substrate\n[diode_rise [file join $work diode] $config [dict get $options -gds]]"
    append text "\nFitted A0 against the drain currents of MP and TP over the load\n[slope [file join $work slope] $config]"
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
