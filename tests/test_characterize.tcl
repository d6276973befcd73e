# Characteriser tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts characterize.tcl]
source [file join $root scripts liberty.tcl]
set pdk_root [require_env PDK_ROOT characterize]
set cases [file join $root tests cases characterize]
set scratch [file join $root build tests characterize.[pid]]
file delete -force $scratch
file mkdir $scratch

# Make three points whose bend departs from the chord by a share of the largest value
#   For x = 0, 1, 2 and y = 1, 1, 1 + d the departure share is d / 8 / (1 + d).
proc bent_values {share} {
    set d [expr {8.0 * $share / (1.0 - 8.0 * $share)}]
    return [list 1.0 1.0 [expr {1.0 + $d}]]
}

# Bend detection just under and just past its limit
set limit $characterize::bend_limit
set found [characterize::bends {0 1 2} [bent_values [expr {$limit * 0.99}]] $limit]
report_case characterize bend/under [expr {[llength $found] == 0 ? {} : [list "found bends $found"]}]
set found [characterize::bends {0 1 2} [bent_values [expr {$limit * 1.01}]] $limit]
report_case characterize bend/past [expr {[llength $found] == 2 ? {} : [list "found '$found', expected both intervals"]}]

# Added points: the worst intervals first, at most the limit, in either order of the list
set bent {{0 0.03} {1 0.05} {2 0.04}}
set problems {}
foreach order [list $bent [lreverse $bent]] {
    set points [characterize::added_points {0 1 2 3 4} $order]
    if {$points ne {1.5 2.5}} {
        lappend problems "added $points for '$order', expected 1.5 2.5"
    }
}
report_case characterize bend/added_points $problems

# Transient length: a fixed number of steps over the window
set problems {}
foreach {window line} [list 10.0 "tran 0.01n 10n 0 0.01n" 0.5 "tran 0.0005n 0.5n 0 0.0005n"] {
    if {[characterize::tran_line $window] ne $line} {
        lappend problems "window $window ns gave '[characterize::tran_line $window]', expected '$line'"
    }
}
report_case characterize steps/fixed_count $problems

# Window doubling: allowed up to the limit, an error just past it
set last $characterize::doublings
set problems {}
if {[characterize::next_window 1 4.0 $last] ne "done"} {
    lappend problems "a settled output was not done"
}
if {[characterize::next_window 0 4.0 [expr {$last - 1}]] != 8.0} {
    lappend problems "an unsettled output at attempt [expr {$last - 1}] was not doubled"
}
lappend problems {*}[expect_error "attempt $last" {characterize::next_window 0 4.0 $last} "*did not settle*"]
report_case characterize steps/doublings $problems

# Settling: the output's last value just inside and just outside its share of the swing
proc settle_case {share} {
    set vdd 3.3
    set times {0 1e-9 2e-9 3e-9 4e-9 5e-9}
    set input {0 3.3 3.3 3.3 3.3 3.3}
    set output [list 0 0.5 1.65 2.9 3.1 [expr {$vdd * (1.0 - $share)}]]
    set zeros {0 0 0 0 0 0}
    return [dict get [characterize::measure [list $times $input $output $zeros $zeros] \
        $vdd rise rise 0.0 1e-9] settled]
}
set share $characterize::settle_share
set problems {}
if {[settle_case [expr {$share * 0.99}]] != 1} {
    lappend problems "an output [expr {$share * 0.99}] of the swing short counted as unsettled"
}
if {[settle_case [expr {$share * 1.01}]] != 0} {
    lappend problems "an output [expr {$share * 1.01}] of the swing short counted as settled"
}
report_case characterize steps/settle_share $problems

# Side states: the slower state is taken at every point, in both orders
set problems {}
set fast {{1.0 5.0} {2.0 2.0}}
set slow {{2.0 3.0} {4.0 1.0}}
foreach order [list [list $fast $slow] [list $slow $fast]] {
    set result [characterize::slowest $order]
    if {$result ne {{2.0 5.0} {4.0 2.0}}} {
        lappend problems "slowest of '$order' gave '$result'"
    }
}
report_case characterize side_states/slowest $problems

# Side states through the table builder: AOI21's B input has three side states
proc side_state_case {delays} {
    set inputs {A1 A2 B}
    set expression [characterize::expression "!((A1 & A2) | B)" $inputs]
    set arc [lsearch -inline -exact -index 3 [characterize::arcs $inputs Y $expression] B]
    set key {AOI21_TEST tt}
    set cell [dict create name AOI21_TEST inputs $inputs expression [dict create Y $expression]]
    set characterize::plan [dict create $key [dict create cell $cell \
        corner [dict create name tt vdd 3.3] arcs [list $arc]]]
    set characterize::results [dict create]
    foreach state [characterize::assignments $inputs] {
        dict set characterize::results $key leakage $state 0.0
    }
    foreach state [dict get $arc states] delay $delays {
        foreach edge {rise fall} {
            dict set characterize::results $key transient [list Y B $state $edge] {0.1 0.01} \
                [dict create delay $delay slew [expr {$delay / 2.0}] energy 0.0 charge 0.0 window 1e-9]
        }
    }
    set result {}
    foreach table [characterize::tables $key {0.1} {0.01}] {
        lappend result [dict get $table edge] [lindex [dict get $table delay] 0 0]
    }
    return $result
}
set problems {}
foreach delays {{1e-10 2e-10 3e-10} {3e-10 2e-10 1e-10} {2e-10 3e-10 1e-10}} {
    set result [side_state_case $delays]
    if {[dict get $result rise] != 3e-10 || [dict get $result fall] != 3e-10} {
        lappend problems "states with delays $delays gave '$result', expected 3e-10 for both edges"
    }
}
report_case characterize side_states/aoi21_b $problems

# Functions: a name that is no input is refused
report_case characterize function/unknown_input \
    [expect_error "!(A & C)" {characterize::expression "!(A & C)" {A B}} "*'C'*no input*"]

# Run the characteriser on one case; returns the problems
#   The run must fail with a message matching the pattern and write no Liberty.
proc refused_case {name pattern arguments} {
    global root scratch
    set out [file join $scratch out_$name]
    set log [file join $scratch $name.log]
    set status [run_status [list [info nameofexecutable] [file join $root scripts characterize.tcl] \
        -only INV_X1 -jobs 1 -lef [file join $root build lef] -out $out \
        -work [file join $scratch work_$name] {*}$arguments] $log $log.err]
    set message [string trim [read_text $log.err]]
    puts "test_characterize: $name: exit status $status, $message"
    set problems [expect_refusal $status $message $pattern]
    if {[llength [glob -nocomplain -directory $out *.lib]] > 0} {
        lappend problems "wrote a Liberty file all the same"
    }
    return $problems
}

# Refused inputs: a missing netlist, garbled lines, failing ngspice runs, no configuration
file mkdir [file join $scratch empty]
report_case characterize input/missing_netlist \
    [refused_case missing_netlist "*no netlist*" [list -netlists [file join $scratch empty]]]
report_case characterize input/garbled_line \
    [refused_case garbled_line "*cannot read 'Cw0 A VSS'*" [list -netlists [file join $cases garbled]]]
report_case characterize input/garbled_parameter \
    [refused_case garbled_parameter "*cannot read parameter 'l='*" [list -netlists [file join $cases bad_parameter]]]
report_case characterize input/ngspice_fails \
    [refused_case ngspice_fails "*ngspice*" [list -netlists [file join $cases nokit]]]
report_case characterize input/missing_config \
    [refused_case missing_config "*no configuration*" [list -config [file join $scratch none.toml]]]

# Compare the committed typical Liberty with a second, hand-written ngspice bench
#   The bench measures with ngspice's own meas at slew 0.4 ns and 30 fF; rise
#   and fall differ there by far more than the tolerance, so a swap shows.
set problems {}
set netlist [file join $root build extracted INV_X1.spice]
set library_path [file join $root lib flank_hv_tt_3p30V_25C.lib]
if {![file exists $netlist]} {
    lappend problems "no $netlist; run make first"
} elseif {[catch {liberty::read $library_path} library]} {
    lappend problems "cannot read $library_path: $library"
} else {
    set folder [file join $scratch bench]
    file mkdir $folder
    file copy [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set bench [string map [list @MODELS@ [file join $pdk_root ihp-sg13g2 libs.tech ngspice models] \
        @NETLIST@ $netlist] [read_text [file join $cases inv_x1_check.sp]]]
    set handle [open [file join $folder check.sp] w]
    puts -nonewline $handle $bench
    close $handle
    set env(PDK) ihp-sg13g2
    set log [file join $folder check.log]
    set status [run_status [list sh -c "cd '$folder' && exec ngspice -b check.sp"] $log $log.err]
    set text [read_text $log]
    set figures [dict create]
    foreach name {fall_delay_ps rise_delay_ps rise_cap_ff fall_cap_ff} {
        if {[regexp "\n$name = (\\S+)" $text -> value]} {
            dict set figures $name $value
        }
    }
    if {$status != 0 || [dict size $figures] != 4} {
        lappend problems "the check bench failed (status $status), see $log"
    } else {
        puts "test_characterize: bench gives $figures"
        set cell [liberty::group $library cell INV_X1]
        set pin [liberty::group $cell pin A]
        set timing [lindex [liberty::groups [liberty::group $cell pin Y] timing] 0]
        foreach {group figure} {cell_rise rise_delay_ps cell_fall fall_delay_ps} {
            set table [liberty::table [lindex [liberty::groups $timing $group] 0]]
            set row [lsearch -real [dict get $table index_1] 0.4]
            set column [lsearch -real [dict get $table index_2] 0.03]
            if {$row < 0 || $column < 0} {
                lappend problems "$group has no point at 0.4 ns, 0.03 pF"
                continue
            }
            set value [expr {[lindex [dict get $table values] $row $column] * 1000.0}]
            dict set liberty_delays $group $value
            lappend problems {*}[within "$group at 0.4 ns, 30 fF (ps)" $value [dict get $figures $figure] 0.02]
        }
        foreach {attribute figure} {rise_capacitance rise_cap_ff fall_capacitance fall_cap_ff} {
            set value [expr {[liberty::attr $pin $attribute] * 1000.0}]
            lappend problems {*}[within "$attribute (fF)" $value [dict get $figures $figure] 0.02]
        }
        if {[info exists liberty_delays] && [dict size $liberty_delays] == 2} {
            set rise [dict get $liberty_delays cell_rise]
            set fall [dict get $liberty_delays cell_fall]
            if {abs($rise - $fall) < 0.04 * $fall} {
                lappend problems "rise and fall lie too close ($rise, $fall ps) for a swap to show"
            }
        }
    }
}
report_case characterize second_simulation/inv_x1 $problems

file delete -force $scratch
