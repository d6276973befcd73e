# Rise-model fit of the study's edges

source [file join [file dirname [file normalize [info script]]] run_deck.tcl]
package require math::optimize

namespace eval rise_fit {
    variable root $characterize::root

    # Waveform file of study/edges.sp and the vectors it must hold, in order
    variable data_file rise.txt
    variable vectors {time v(vdd) v(a) v(xbd.inner) v(ybd) v(xb3.inner) v(yb3) v(xb2.inner) v(yb2) v(xbd.island)}

    # Buffers fitted, each with its figure prefix, gate vector and output vector
    variable buffers {
        BUFBD_X2 bufbd v(xbd.inner) v(ybd)
        BUF_X3   buf3  v(xb3.inner) v(yb3)
        BUF_X2   buf2  v(xb2.inner) v(yb2)
    }

    # Fit: the share of the swing it ends at, the evenly spaced samples of the
    # fitted span, Nelder-Mead's first simplex as a share of the start, its
    # most iterations and its tolerance
    variable top_share 0.9
    variable samples 200
    variable simplex_share 0.2
    variable iterations 2000
    variable tolerance 1e-12

    # Bounds of an accepted fit
    #   A0 up to this many volts per nanosecond, tau up to this share of the
    #   fitted span, Vf up to this share of VDD, the RMS error up to this
    #   share of the swing, and a swing of at least this share of VDD.
    variable most_slope 100.0
    variable most_tau_share 1.0
    variable most_final_share 1.2
    variable most_error_share 0.02
    variable least_swing_share 0.5
}

# Stop with a message
proc rise_fit::fail {message} {
    characterize::fail $message
}

# Read the waveforms that study/edges.sp wrote; returns a dict of vector to values
proc rise_fit::read_waves {path} {
    variable vectors
    return [study::read_waves $path $vectors]
}

# Interpolate a waveform at one time
proc rise_fit::value_at {times values time} {
    set count [llength $times]
    if {$time <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    set low 0
    set high [expr {$count - 1}]
    if {$time >= [lindex $times $high]} {
        return [lindex $values $high]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Evaluate the model at a time after the start of the rise (ns)
#   Equation 2 up to T1, equation 6 after it, with the drop VGS2 - VT2 taken
#   from continuity at T1 (equation 2c).
proc rise_fit::model {parameters time} {
    lassign $parameters slope ramp_end tau final
    if {$time <= $ramp_end} {
        return [expr {$slope * $time}]
    }
    set drop [expr {$final - $slope * $ramp_end}]
    set exponent [expr {($time - $ramp_end) / $tau}]
    if {$exponent > 700.0} {
        return $final
    }
    return [expr {$final - 2.0 * $drop / (1.0 + exp($exponent))}]
}

# RMS difference between the model and the samples (V)
proc rise_fit::rms_error {parameters times values} {
    set sum 0.0
    foreach time $times value $values {
        set difference [expr {[model $parameters $time] - $value}]
        set sum [expr {$sum + $difference * $difference}]
    }
    return [expr {sqrt($sum / [llength $times])}]
}

# Refuse parameters outside the stated bounds
#   span is the fitted time (ns) and vdd the supply (V).
proc rise_fit::check_parameters {label parameters span vdd} {
    variable most_slope
    variable most_tau_share
    variable most_final_share
    lassign $parameters slope ramp_end tau final
    set drop [expr {$final - $slope * $ramp_end}]
    set text [format "A0 %.6g V/ns, T1 %.6g ns, tau %.6g ns, Vf %.6g V" $slope $ramp_end $tau $final]
    if {$slope <= 0.0 || $slope > $most_slope} {
        fail "$label: $text: A0 lies outside 0 to $most_slope V/ns"
    }
    if {$ramp_end <= 0.0 || $ramp_end >= $span} {
        fail [format "%s: %s: T1 lies outside the fitted span of 0 to %.6g ns" $label $text $span]
    }
    if {$tau <= 0.0 || $tau > $most_tau_share * $span} {
        fail [format "%s: %s: tau lies outside 0 to %.6g ns" $label $text [expr {$most_tau_share * $span}]]
    }
    if {$final <= 0.0 || $final > $most_final_share * $vdd} {
        fail [format "%s: %s: Vf lies outside 0 to %.6g V" $label $text [expr {$most_final_share * $vdd}]]
    }
    if {$drop <= 0.0} {
        fail [format "%s: %s: the drop Vf - A0 T1 is %.6g V, not positive" $label $text $drop]
    }
}

# Fit the model to one rising output
#   times are in seconds. The rise starts where the gate of the output stage
#   falls through VDD/2 after the input edge, the swing runs from the output
#   there to the output where that gate next rises through VDD/2 (or at the
#   end), and the fit covers the rise to top_share of the swing in evenly
#   spaced samples. Returns a dict of the figures.
proc rise_fit::fit {label times gate output vdd} {
    variable top_share
    variable samples
    variable simplex_share
    variable iterations
    variable tolerance
    variable most_error_share
    variable least_swing_share

    # Find the start and the swing
    set start [characterize::crossing $times $gate [expr {$vdd / 2.0}] fall [lindex $times 0]]
    if {$start eq ""} {
        fail "$label: the gate of the output stage never falls through [format %.4g [expr {$vdd / 2.0}]] V"
    }
    set back [characterize::crossing $times $gate [expr {$vdd / 2.0}] rise $start]
    set end [expr {$back eq "" ? [lindex $times end] : $back}]
    set low [value_at $times $output $start]
    set high [value_at $times $output $end]
    set swing [expr {$high - $low}]
    if {$swing < $least_swing_share * $vdd} {
        fail [format "%s: the output moves %.4g V after the gate falls, less than %g of VDD, so it never rises" \
            $label $swing $least_swing_share]
    }
    set top [characterize::crossing $times $output [expr {$low + $top_share * $swing}] rise $start]
    if {$top eq "" || $top > $end} {
        fail "$label: the output never reaches [expr {$top_share * 100}] % of its swing"
    }

    # Sample the rise evenly, in nanoseconds and volts from the low level
    set span [expr {($top - $start) * 1e9}]
    set sample_times {}
    set sample_values {}
    for {set index 0} {$index < $samples} {incr index} {
        set time [expr {$start + ($top - $start) * $index / ($samples - 1.0)}]
        lappend sample_times [expr {($time - $start) * 1e9}]
        lappend sample_values [expr {[value_at $times $output $time] - $low}]
    }

    # Start from the time to half the swing and the swing itself
    set half [characterize::crossing $times $output [expr {$low + 0.5 * $swing}] rise $start]
    set half_ns [expr {($half - $start) * 1e9}]
    set first [list [expr {0.5 * $swing / $half_ns}] $half_ns [expr {$span / 4.0}] $swing]
    check_parameters "$label start" $first $span $vdd

    # Minimise the RMS error
    set objective [list ::rise_fit::objective $sample_times $sample_values]
    set scale {}
    foreach value $first {
        lappend scale [expr {$simplex_share * $value}]
    }
    set result [math::optimize::nelderMead $objective $first -scale $scale -maxiter $iterations -ftol $tolerance]
    if {[dict get $result status] ne "ok"} {
        fail "$label: the fit did not converge within $iterations iterations ([dict get $result status])"
    }
    set best [dict get $result x]
    if {[catch {check_parameters "$label fit" $best $span $vdd} message]} {
        fail "$message, so the rise does not follow the model"
    }
    set error [rms_error $best $sample_times $sample_values]
    if {$error > $most_error_share * $swing} {
        fail [format "%s: the RMS error of the fit is %.4g mV, more than %g of the %.4g V swing, so the rise does not follow the model" \
            $label [expr {$error * 1e3}] $most_error_share $swing]
    }
    lassign $best slope ramp_end tau final
    return [dict create a0_v_per_ns $slope t1_ns $ramp_end tau_ns $tau vf_v $final \
        drop_v [expr {$final - $slope * $ramp_end}] rms_mv [expr {$error * 1e3}] \
        span_ns $span swing_v $swing iterations [dict get $result nIter]]
}

# Objective of Nelder-Mead: the RMS error, very large where the model has no meaning
proc rise_fit::objective {times values args} {
    lassign $args slope ramp_end tau final
    if {$tau <= 0.0 || $slope <= 0.0 || $ramp_end <= 0.0} {
        return 1e30
    }
    return [rms_error $args $times $values]
}

# Fit every buffer of one waveform file and print the figures for signoff
proc rise_fit::main {arguments} {
    global env
    variable data_file
    variable buffers
    set defaults [dict create -data ""]
    if {[info exists env(SIGNOFF_DIR)]} {
        dict set defaults -data [file join $env(SIGNOFF_DIR) $data_file]
    }
    set options [characterize::options $defaults $arguments "rise_fit.tcl ?-data FILE?"]
    set path [dict get $options -data]
    if {$path eq ""} {
        fail "no -data and no SIGNOFF_DIR; run this as the post of the edge bench or name the file"
    }
    set columns [read_waves $path]
    set times [dict get $columns time]
    set vdd [lindex [dict get $columns v(vdd)] 0]
    if {$vdd <= 0.0} {
        fail "$path: VDD is $vdd V at the start"
    }
    puts [format "rise_fit: %s, VDD %.4g V, %d time points" $path $vdd [llength $times]]
    foreach {cell prefix gate output} $buffers {
        set figures [fit $cell $times [dict get $columns $gate] [dict get $columns $output] $vdd]
        puts [format "rise_fit: %s: A0 %.4g V/ns, T1 %.4g ns, tau %.4g ns, Vf %.4g V, drop %.4g V, RMS %.3g mV over %.4g ns, %d iterations" \
            $cell [dict get $figures a0_v_per_ns] [dict get $figures t1_ns] [dict get $figures tau_ns] \
            [dict get $figures vf_v] [dict get $figures drop_v] [dict get $figures rms_mv] \
            [dict get $figures span_ns] [dict get $figures iterations]]
        foreach name {a0_v_per_ns t1_ns tau_ns vf_v drop_v rms_mv} {
            puts [format "%s_fit_%s = %.6g" $prefix $name [dict get $figures $name]]
        }
    }
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {rise_fit::main $::argv} message]} {
        puts stderr "rise_fit: error: $message"
        exit 1
    }
}
