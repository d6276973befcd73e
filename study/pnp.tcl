# Parasitic pnp runs of BUFBD_X2

source [file join [file dirname [file normalize [info script]]] checks.tcl]

namespace eval pnp {
    variable root $characterize::root

    # Runs: name, pnp form and collector net
    #   plain has no pnp. The beta form adds a collector current of the
    #   card's bf times MP's body current; the card form adds the kit's
    #   pnpMPA and takes PSP's junction off MP's VDD side.
    variable runs {
        plain        none  ""
        lateral      beta  Y
        vertical     beta  VSS
        card_lateral card  Y
        card_vertical card VSS
    }

    # Area given to a junction taken off PSP (m2)
    #   The kit's wrapper replaces an area of 0 or less than 1e-50 by its own
    #   default, so a negligible positive area stands in for none.
    variable no_area 1e-40

    # Largest share by which the collector-on-VSS run may be faster than the plain run
    variable speedup_share 1e-4

    # Largest share by which the charge through the devices on Y may differ from C x swing
    variable balance_share 0.02

    # Largest share by which the sensed body current may differ from PSP's
    # junction current, and the collector charge from bf times the body charge
    variable sense_share 0.01

    # Card of the kit's pnp and the model file that holds it
    variable card pnpMPA_mod
    variable card_file sg13g2_hbt_mod.lib
}

# Stop with a message
proc pnp::fail {message} {
    characterize::fail $message
}

# Read the card's forward gain expression from the kit's model file
proc pnp::card_gain {path} {
    variable card
    if {![file readable $path]} {
        fail "no model file $path"
    }
    set inside 0
    foreach line [characterize::file_lines $path] {
        set text [string trim $line]
        if {[regexp -nocase "^\\.model\\s+$card\\s" $text]} {
            set inside 1
        } elseif {$inside && ![string match "+*" $text]} {
            break
        } elseif {$inside && [regexp -nocase {(?:^\+|\s)bf\s*=\s*'([^']+)'} $text -> gain]} {
            return $gain
        } elseif {$inside && [regexp -nocase {(?:^\+|\s)bf\s*=\s*(\S+)} $text -> gain]} {
            characterize::number $gain "$path: bf of $card"
            return $gain
        }
    }
    fail [expr {$inside ? "$path: the card $card has no bf" : "$path holds no card $card"}]
}

# Sum the area (um2) and perimeter (um) of MP's VDD terminals
proc pnp::emitter_size {device} {
    set area 0.0
    set perimeter 0.0
    foreach finger [dict get $device fingers] {
        set side [expr {[dict get $finger drain] eq "VDD" ? "d" : "s"}]
        set values [dict create]
        foreach parameter [dict get $finger parameters] {
            lassign [split $parameter =] key value
            dict set values [string tolower $key] $value
        }
        foreach key [list a$side p$side] {
            if {![dict exists $values $key]} {
                fail "MP finger [dict get $finger name] has no $key"
            }
        }
        set area [expr {$area + [characterize::spice_value [dict get $values a$side] "[dict get $finger name] a$side"] * 1e12}]
        set perimeter [expr {$perimeter + [characterize::spice_value [dict get $values p$side] "[dict get $finger name] p$side"] * 1e6}]
    }
    if {$area <= 0.0 || $perimeter <= 0.0} {
        fail "MP's VDD terminals have an area of $area um2 and a perimeter of $perimeter um"
    }
    return [list $area $perimeter]
}

# Write a copy of BUFBD_X2 with sense sources and one pnp form
#   Every device terminal on Y goes through a zero-volt source of its own
#   group (MP, TP, the output NMOS), and MP's bulk through vbody, so that
#   every run carries the same sources and differs only by its pnp.
proc pnp::variant {path out form collector gain sizes} {
    variable no_area
    set device [bufbd_dc::island_pmos $path]
    set output [dict get $device other]
    set fingers [dict get $device names]
    set pass [checks::transmission_pmos $path $output]
    set kept {}
    set inside 0
    set pulldowns 0
    foreach line [characterize::file_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "BUFBD_X2"} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            lappend kept "vmp mp_y $output 0" "vtp tp_y $output 0" "vmn mn_y $output 0" "vbody mp_body island 0"
            switch -- $form {
                beta {
                    lappend kept "fpnp VDD pnp_collector vbody {$gain}" "vcollector pnp_collector $collector 0"
                }
                card {
                    lassign $sizes area perimeter island_area island_perimeter
                    lappend kept [format "xpnp pnp_collector island VDD pnpMPA a=%.6gp p=%.6gu ac=%.6gp pc=%.6gu" \
                        $area $perimeter $island_area $island_perimeter]
                    lappend kept "vcollector pnp_collector $collector 0"
                }
            }
            set inside 0
        } elseif {$inside && [string match -nocase x* $first]} {
            lassign [bufbd_dc::instance $line] name nodes parameters
            lassign $nodes drain gate source bulk model
            set replaced ""
            if {$name in $fingers} {
                set replaced mp_y
                set bulk mp_body
                if {$form eq "card"} {
                    set side [expr {$drain eq "VDD" ? "d" : "s"}]
                    set parameters [lmap parameter $parameters {
                        switch -glob -- [string tolower $parameter] \
                            a$side=* {format "a$side=$no_area"} \
                            p$side=* {format "p$side=0"} \
                            default {set parameter}
                    }]
                }
            } elseif {$name eq $pass} {
                set replaced tp_y
            } elseif {[string tolower $model] eq "sg13_hv_nmos" && $output in [list $drain $source]} {
                set replaced mn_y
                incr pulldowns
            }
            if {$replaced ne ""} {
                set drain [expr {$drain eq $output ? $replaced : $drain}]
                set source [expr {$source eq $output ? $replaced : $source}]
                set line "$name $drain $gate $source $bulk $model [join $parameters]"
            }
        }
        lappend kept $line
    }
    if {$pulldowns == 0} {
        fail "$path: BUFBD_X2 has no sg13_hv_nmos on $output"
    }
    characterize::write_file $out "[join $kept \n]\n"
    return $out
}

# Write the deck of one run
#   The vectors are the input, the output and the current of every sense source.
proc pnp::deck {header files body load gain collector} {
    set text "* BUFBD_X2 parasitic pnp run\n.include $header\n"
    foreach file $files {
        append text ".include $file\n"
    }
    append text "$body\n.param cload_pf=$load\n"
    append text ".meas tran pnp_beta param='$gain'\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
    set vectors {v(a) v(ybd) i(v.xbd.vmp) i(v.xbd.vtp) i(v.xbd.vmn) i(v.xbd.vbody)}
    if {$collector ne ""} {
        lappend vectors i(v.xbd.vcollector)
    }
    append text "wrdata pnp.txt [join $vectors]\nquit\n.endc\n.end\n"
    return [list $text [concat time $vectors]]
}

# Integrate a waveform between two times with the trapezoid rule
proc pnp::window_integral {times values from to} {
    if {$to <= $from} {
        fail "the window from $from to $to s is empty"
    }
    set window_times [list $from]
    set window_values [list [rise_fit::value_at $times $values $from]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    lappend window_times $to
    lappend window_values [rise_fit::value_at $times $values $to]
    return [characterize::integral $window_times $window_values]
}

# Largest value of a waveform between two times
proc pnp::window_peak {times values from to} {
    set peak [rise_fit::value_at $times $values $from]
    foreach time $times value $values {
        if {$time > $from && $time < $to && $value > $peak} {
            set peak $value
        }
    }
    return $peak
}

# Split the load's charge over the devices on Y during one rise; returns a dict
#   The rise runs from the input's 50 % to the output's 50 % and 90 %, and
#   the charges through the sense sources must add up to C x swing.
proc pnp::charges {label columns vdd load_pf collector} {
    variable balance_share
    set times [dict get $columns time]
    set output [dict get $columns v(ybd)]
    set edge [characterize::crossing $times [dict get $columns v(a)] [expr {$vdd / 2.0}] rise [lindex $times 0]]
    if {$edge eq ""} {
        fail "$label: the input never rises through [expr {$vdd / 2.0}] V"
    }
    set back [characterize::crossing $times [dict get $columns v(a)] [expr {$vdd / 2.0}] fall $edge]
    if {$back eq ""} {
        fail "$label: the input never falls again"
    }
    set figures [dict create edge $edge back $back]
    foreach {share name} {0.5 50 0.9 90} {
        set end [characterize::crossing $times $output [expr {$share * $vdd}] rise $edge]
        if {$end eq "" || $end > $back} {
            fail "$label: the output never rises through [expr {$share * 100}] % of VDD"
        }
        set load [expr {$load_pf * 1e-12 * ([rise_fit::value_at $times $output $end] - [rise_fit::value_at $times $output $edge])}]
        set sum 0.0
        foreach {group vector} {mp i(v.xbd.vmp) tp i(v.xbd.vtp) mn i(v.xbd.vmn) collector i(v.xbd.vcollector)} {
            if {$group eq "collector" && $collector ne "Y"} {
                continue
            }
            set charge [window_integral $times [dict get $columns $vector] $edge $end]
            dict set figures ${group}_share_$name [expr {$charge / $load * 100.0}]
            set sum [expr {$sum + $charge}]
        }
        if {$load <= 0.0 || abs($sum - $load) > $balance_share * $load} {
            fail [format "%s: the devices on Y deliver %.5g pC up to %s %%, but the load takes %.5g pC (limit %g%%)" \
                $label [expr {$sum * 1e12}] $name [expr {$load * 1e12}] [expr {$balance_share * 100}]]
        }
        dict set figures balance_$name [expr {$sum / $load}]
    }
    if {$collector ne ""} {
        set current [dict get $columns i(v.xbd.vcollector)]
        dict set figures collector_peak [window_peak $times $current $edge $back]
        dict set figures collector_charge [window_integral $times $current $edge $back]
    }
    dict set figures body_charge [window_integral $times [dict get $columns i(v.xbd.vbody)] $edge $back]
    return $figures
}

# Check the collector charge of a beta run against bf times the body charge
proc pnp::gain_agreement {label collector body beta} {
    variable sense_share
    set hand [expr {$beta * $body}]
    if {$hand <= 0.0 || abs($collector - $hand) > $sense_share * $hand} {
        fail [format "%s: the collector carries %.5g pC per rise, but bf %.4g times the body charge is %.5g pC (limit %g%%)" \
            $label [expr {$collector * 1e12}] $beta [expr {$hand * 1e12}] [expr {$sense_share * 100}]]
    }
}

# Check the sensed body current against PSP's junction current at the start of a rise
#   The operating point holds Y at 0 V with A high, as the rise begins, and
#   PSP reports each finger's junction currents. Returns both currents.
proc pnp::sense_check {folder header copy device vdd} {
    variable sense_share
    set lines "[bufbd_dc::figure_lines $device {A Y VDD VSS}]let body_current = i(v.xdut.vbody)\n"
    set names [concat [bufbd_dc::figures $device] body_current]
    set deck [bufbd_dc::rise_start_deck "BUFBD_X2 body current at the start of the rise" ".include $header" $copy $vdd $lines $names]
    characterize::write_run $folder $deck
    characterize::run_ngspice $folder
    set values [characterize::read_values [file join $folder values.txt] $names]
    set junction [dict get [bufbd_dc::junction $device $values] sum]
    set body [dict get $values body_current]
    if {$junction <= 0.0 || abs($body - $junction) > $sense_share * $junction} {
        fail [format "the body current of MP is %.5g uA at the start of the rise, but PSP's junctions on its VDD side carry %.5g uA (limit %g%%)" \
            [expr {$body * 1e6}] [expr {$junction * 1e6}] [expr {$sense_share * 100}]]
    }
    return [list $body $junction]
}

# Check that the collector-on-VSS run is no faster than the plain run; returns the change (ps)
proc pnp::counted_once {label vertical plain} {
    variable speedup_share
    set change [expr {($vertical - $plain) * 1e3}]
    if {$vertical < $plain * (1.0 - $speedup_share)} {
        fail [format "%s: the rise with the collector on VSS is %.4g ps faster than without the pnp (limit %g of the rise), so MP's junction is counted twice" \
            $label [expr {-$change}] $speedup_share]
    }
    return $change
}

# Run every form at one corner and load
proc pnp::main {arguments} {
    global env
    variable root
    variable runs
    variable card_file

    # Read the options, from signoff's variables where it runs the bench
    set defaults [dict create -header "" -netlist "" -work "" -vdd "" -corner "" -load "" \
        -config [file join $root signoff flank.toml] -gds [file join $root build gds BUFBD_X2.gds]]
    set options [study::bench_options $defaults \
        {-header SIGNOFF_HEADER -netlist SIGNOFF_NETLIST -work SIGNOFF_DIR -vdd SIGNOFF_VDD -corner SIGNOFF_CORNER -load SIGNOFF_CLOAD_PF} \
        $arguments "pnp.tcl ?-corner NAME? ?-load PF? ?-header FILE -vdd VOLTS? ?-netlist FILE? ?-work DIR? ?-config FILE? ?-gds FILE?"]
    set corner [dict get $options -corner]
    set load [characterize::number [dict get $options -load] "-load"]
    if {$load <= 0.0} {
        fail "the load is $load pF"
    }
    set work [dict get $options -work]
    if {$work eq ""} {
        set work [file join $root build study pnp $corner-$load]
    }
    set work [file normalize $work]
    file mkdir $work
    lassign [study::bench_inputs $options $work] header vdd netlist
    set files [study::bench_cells $netlist [file join $work cells]]
    set plain [dict get $files BUFBD_X2]

    # Size the pnp from MP's VDD terminals and the island's well
    set device [bufbd_dc::island_pmos $plain]
    lassign [emitter_size $device] area perimeter
    lassign [study::island_size [dict get $options -gds] BUFBD_X2] island_area island_perimeter
    set gain [card_gain [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models $card_file]]
    puts [format "pnp: %s, %s pF, %s V: emitter %.4g um2 and %.4g um from MP's VDD terminals, island %.4g um2 and %.4g um, bf '%s'" \
        $corner $load $vdd $area $perimeter $island_area $island_perimeter $gain]
    flush stdout

    # Run each form
    set body [study::bench_body [file join $root study edges.sp]]
    set results [dict create]
    foreach {name form collector} $runs {
        set copy [variant $plain [file join $work cells BUFBD_X2_$name.spice] $form $collector $gain \
            [list $area $perimeter $island_area $island_perimeter]]
        lassign [deck $header [list $copy [dict get $files BUF_X3] [dict get $files BUF_X2]] $body $load $gain $collector] text vectors
        set folder [file join $work $name]
        puts "pnp: running $name in $folder"
        flush stdout
        set values [study::run $folder $text {bufbd_rise_ns bufbd_island_min_v pnp_beta}]
        set columns [study::read_waves [file join $folder pnp.txt] $vectors]
        set values [dict merge $values [charges $name $columns $vdd $load $collector]]
        dict set results $name $values
        puts [format "pnp: %s: rise %.4f ns, island low %.4f V, TP %.2f %% and MP %.2f %% of the charge to 50 %%, balance %.4f" \
            $name [dict get $values bufbd_rise_ns] [dict get $values bufbd_island_min_v] \
            [dict get $values tp_share_50] [dict get $values mp_share_50] [dict get $values balance_50]]
        flush stdout
    }

    # Check the sensing that the collector current rests on
    foreach {name form collector} $runs {
        if {$form eq "beta"} {
            gain_agreement $name [dict get $results $name collector_charge] [dict get $results $name body_charge] \
                [dict get $results $name pnp_beta]
        }
    }
    lassign [sense_check [file join $work sense] $header [file join $work cells BUFBD_X2_plain.spice] $device $vdd] body junction
    puts [format "pnp: check, MP's body current %.5g uA against PSP's VDD-side junctions %.5g uA at the start of the rise; collector charge equals bf times body charge" \
        [expr {$body * 1e6}] [expr {$junction * 1e6}]]

    # Check that the junction is counted once
    set plain_rise [dict get $results plain bufbd_rise_ns]
    set change [counted_once "$corner, $load pF" [dict get $results vertical bufbd_rise_ns] $plain_rise]
    puts [format "pnp: check, the collector-on-VSS run changes the rise by %+.4g ps, no speed-up" $change]

    # Print the figures
    foreach {name form collector} $runs {
        set values [dict get $results $name]
        study::figure ${name}_rise_ns [dict get $values bufbd_rise_ns]
        study::figure ${name}_island_min_v [dict get $values bufbd_island_min_v]
        if {$name ne "plain"} {
            study::figure ${name}_change_ps [expr {([dict get $values bufbd_rise_ns] - $plain_rise) * 1e3}]
        }
        if {$collector eq "VSS"} {
            study::figure ${name}_substrate_peak_ma [expr {[dict get $values collector_peak] * 1e3}]
            study::figure ${name}_substrate_charge_pc [expr {[dict get $values collector_charge] * 1e12}]
        }
    }
    foreach name {plain lateral} {
        foreach group {tp mp} {
            foreach point {50 90} {
                study::figure ${name}_${group}_share_${point}_pct [dict get $results $name ${group}_share_$point]
            }
        }
    }
    foreach point {50 90} {
        study::figure lateral_collector_share_${point}_pct [dict get $results lateral collector_share_$point]
    }
    study::figure pnp_beta [dict get $results lateral pnp_beta]
    study::figure emitter_area_um2 $area
    study::figure emitter_perimeter_um $perimeter
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pnp::main $::argv} message]} {
        puts stderr "pnp: error: $message"
        exit 1
    }
}
