# Rise-model fit tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
set scratch [file join $root build tests rise_fit.[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root study rise_fit.tcl]

# Known parameters of the made-up rises: A0 (V/ns), T1 (ns), tau (ns), Vf (V)
set known {0.33 3.5 3.3 3.25}
set vdd 3.3

# Step and length of the made-up waveforms (ns), and where each gate falls
set step_ns 0.02
set length_ns 40.0
set gate_fall_ns 1.0

# Write a waveform file in the form study/edges.sp writes
#   shapes is a list of three commands, one per buffer, each taking the time
#   after the gate's fall (ns) and giving the output (V).
proc write_waves {path shapes {vdd 3.3}} {
    global step_ns length_ns gate_fall_ns
    set lines [list [join $rise_fit::vectors]]
    set count [expr {int(round($length_ns / $step_ns))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time_ns [expr {$index * $step_ns}]
        set gate [expr {$time_ns < $gate_fall_ns ? $vdd : ($time_ns < $gate_fall_ns + 0.1 ? $vdd * (1.0 - ($time_ns - $gate_fall_ns) / 0.1) : 0.0)}]
        set input [expr {$vdd - $gate}]
        set row [list [format %.10e [expr {$time_ns * 1e-9}]] $vdd $input]
        foreach shape $shapes {
            set after [expr {$time_ns - ($gate_fall_ns + 0.05)}]
            set output [expr {$after <= 0.0 ? 0.0 : [{*}$shape $after]}]
            lappend row [format %.10e $gate] [format %.10e $output]
        }
        lappend row [format %.10e $vdd]
        lappend lines [join $row " "]
    }
    write_text $path "[join $lines \n]\n"
}

# Shapes of the made-up outputs
proc model_shape {parameters time} {
    return [rise_fit::model $parameters $time]
}
proc swapped_shape {parameters time} {
    lassign $parameters slope ramp_end tau final
    set drop [expr {$final - $slope * $ramp_end}]
    set logistic_end [expr {5.3 * $tau}]
    if {$time <= $logistic_end} {
        return [expr {[rise_fit::model $parameters [expr {$time + $ramp_end}]] - ($final - $drop)}]
    }
    set top [expr {[rise_fit::model $parameters [expr {$logistic_end + $ramp_end}]] - ($final - $drop)}]
    return [expr {min($top + $slope * ($time - $logistic_end), $top + $slope * $ramp_end)}]
}
proc flat_shape {time} {
    return 0.0
}
proc scaled_shape {parameters share time} {
    return [expr {$share * [rise_fit::model $parameters $time]}]
}
proc ripple_shape {parameters amplitude time} {
    return [expr {[rise_fit::model $parameters $time] + $amplitude * sin(2.0 * 3.141592653589793 * $time / 0.61)}]
}

# Fit one buffer of a written file; returns the figures or fails
proc fit_file {path} {
    global vdd
    set columns [rise_fit::read_waves $path]
    return [rise_fit::fit BUFBD_X2 [dict get $columns time] [dict get $columns v(xbd.inner)] [dict get $columns v(ybd)] $vdd]
}

# Run a Tcl script that must fail; returns the problems
proc refused {label script pattern} {
    set problems [uplevel 1 [list expect_error $label $script $pattern]]
    puts "test_rise_fit: $label: [expr {[llength $problems] == 0 ? "refused as expected" : [join $problems {; }]}]"
    return $problems
}

# Fit back the known parameters
proc known_case {} {
    global scratch known
    set path [file join $scratch known.txt]
    set shape [list model_shape $known]
    write_waves $path [list $shape $shape $shape]
    if {[catch {fit_file $path} figures]} {
        return [list "the fit failed: $figures"]
    }
    puts [format "test_rise_fit: known: A0 %.5g, T1 %.5g, tau %.5g, Vf %.5g, RMS %.3g mV" \
        [dict get $figures a0_v_per_ns] [dict get $figures t1_ns] [dict get $figures tau_ns] \
        [dict get $figures vf_v] [dict get $figures rms_mv]]
    set problems {}
    foreach name {a0_v_per_ns t1_ns tau_ns vf_v} value $known {
        lappend problems {*}[within $name [dict get $figures $name] $value 0.01]
    }
    lassign $known slope ramp_end tau final
    lappend problems {*}[within drop_v [dict get $figures drop_v] [expr {$final - $slope * $ramp_end}] 0.01]
    return $problems
}
report_case rise_fit fit/known_parameters [known_case]

# Print the figures of every buffer from the command line
proc printed_case {} {
    global root scratch
    set path [file join $scratch known.txt]
    if {[catch {exec [info nameofexecutable] [file join $root study rise_fit.tcl] -data $path 2>@1} output]} {
        return [list "rise_fit.tcl failed: $output"]
    }
    set problems {}
    foreach prefix {bufbd buf3 buf2} {
        foreach name {a0_v_per_ns t1_ns tau_ns vf_v drop_v rms_mv} {
            if {![regexp -line "^${prefix}_fit_$name = \\S+$" $output]} {
                lappend problems "no ${prefix}_fit_$name printed"
            }
        }
    }
    return $problems
}
report_case rise_fit fit/printed [printed_case]

# Refuse a rise whose ramp and logistic parts are swapped in time
set path [file join $scratch swapped.txt]
write_waves $path [lrepeat 3 [list swapped_shape $known]]
report_case rise_fit fit/swapped [refused swapped {fit_file $path} "*does not follow the model*"]

# Refuse a flat output
set path [file join $scratch flat.txt]
write_waves $path [lrepeat 3 flat_shape]
report_case rise_fit fit/flat [refused flat {fit_file $path} "*never rises*"]

# Refuse a swing just under its least share, and fit one just over it
set path [file join $scratch small_swing.txt]
write_waves $path [lrepeat 3 [list scaled_shape $known [expr {0.49 * $vdd / [lindex $known 3]}]]]
report_case rise_fit fit/swing_under [refused swing_under {fit_file $path} "*less than 0.5 of VDD*"]
proc swing_over_case {} {
    global scratch known vdd
    set path [file join $scratch large_swing.txt]
    write_waves $path [lrepeat 3 [list scaled_shape $known [expr {0.51 * $vdd / [lindex $known 3]}]]]
    if {[catch {fit_file $path} message]} {
        return [list "a swing of 0.51 of VDD was refused: $message"]
    }
    return {}
}
report_case rise_fit fit/swing_over [swing_over_case]

# Refuse a ripple whose RMS error lies just over its limit, and fit one just under
#   A ripple of amplitude a has an RMS of a over the square root of 2, which the
#   model cannot follow at this period.
proc ripple_case {share} {
    global scratch known
    set amplitude [expr {$share * sqrt(2.0) * [lindex $known 3]}]
    set path [file join $scratch ripple_$share.txt]
    write_waves $path [lrepeat 3 [list ripple_shape $known $amplitude]]
    return [catch {fit_file $path} message]
}
report_case rise_fit fit/error_over [expr {[ripple_case 0.021] ? {} : [list "an RMS error of 2.1 % of the swing was accepted"]}]
report_case rise_fit fit/error_under [expr {[ripple_case 0.019] ? [list "an RMS error of 1.9 % of the swing was refused"] : {}}]

# Refuse a missing file, a garbled value, a short row, a wrong header and time going back
report_case rise_fit read/missing [refused missing {rise_fit::read_waves [file join $scratch none.txt]} "no waveform file*"]
set text [read_text [file join $scratch known.txt]]
set lines [split $text \n]
write_text [file join $scratch garbled.txt] [join [lreplace $lines 5 5 [lreplace [lindex $lines 5] 1 1 3.3.0]] \n]
report_case rise_fit read/garbled [refused garbled {rise_fit::read_waves [file join $scratch garbled.txt]} "*:6: '*' is not a number"]
write_text [file join $scratch short.txt] [join [lreplace $lines 7 7 [lrange [lindex $lines 7] 0 end-1]] \n]
report_case rise_fit read/short_row [refused short_row {rise_fit::read_waves [file join $scratch short.txt]} "*:8: * holds 9 fields, not 10"]
write_text [file join $scratch header.txt] [join [lreplace $lines 0 0 [string map {v(ybd) v(out)} [lindex $lines 0]]] \n]
report_case rise_fit read/header [refused header {rise_fit::read_waves [file join $scratch header.txt]} "*:1: * does not name the vectors*"]
write_text [file join $scratch back.txt] [join [lreplace $lines 9 9 [lindex $lines 3]] \n]
report_case rise_fit read/time_back [refused time_back {rise_fit::read_waves [file join $scratch back.txt]} "*:10: time * does not follow*"]

# Refuse each parameter just past its bound, and take each just inside it
#   The span is 10 ns and VDD 3.3 V, so T1 and tau stop at 10 ns and Vf at 3.96 V.
proc bound_case {label parameters pattern} {
    set failed [catch {rise_fit::check_parameters $label $parameters 10.0 3.3} message]
    if {$pattern eq "" && $failed} {
        return [list "$label was refused: $message"]
    }
    if {$pattern ne "" && !$failed} {
        return [list "$label was accepted"]
    }
    if {$pattern ne "" && ![string match $pattern $message]} {
        return [list "$label said '$message', expected '$pattern'"]
    }
    puts "test_rise_fit: bound $label: [expr {$pattern eq "" ? "accepted" : $message}]"
    return {}
}
foreach {label parameters pattern} {
    a0_zero        {0.0 1.0 2.0 3.3}        "*A0 lies outside*"
    a0_inside      {1e-6 1.0 2.0 3.3}       ""
    a0_over        {100.001 0.01 2.0 3.3}   "*A0 lies outside*"
    a0_top         {99.999 0.01 2.0 3.3}    ""
    t1_zero        {0.3 0.0 2.0 3.3}        "*T1 lies outside*"
    t1_span        {0.3 10.0 2.0 3.3}       "*T1 lies outside*"
    t1_inside      {0.3 9.999 2.0 3.3}      ""
    tau_zero       {0.3 1.0 0.0 3.3}        "*tau lies outside*"
    tau_over       {0.3 1.0 10.001 3.3}     "*tau lies outside*"
    tau_top        {0.3 1.0 10.0 3.3}       ""
    vf_over        {0.3 1.0 2.0 3.9601}     "*Vf lies outside*"
    vf_top         {0.3 1.0 2.0 3.9599}     ""
    drop_zero      {0.33 9.0 2.0 2.97}      "*not positive"
    drop_inside    {0.33 9.0 2.0 2.98}      ""
} {
    report_case rise_fit bound/$label [bound_case $label $parameters $pattern]
}

file delete -force $scratch
