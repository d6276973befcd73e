# Liberty table comparison tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts compare_liberty.tcl]
set cases [file join $root tests cases compare_liberty]
set scratch [file join $root build tests compare_liberty.[pid]]
set start [clock milliseconds]
file delete -force $scratch
file mkdir $scratch

# Run scripts/compare_liberty.tcl; returns its exit status, output lines and errors
proc run_compare {name args} {
    global root scratch
    set output [file join $scratch [string map {/ _} $name].out]
    set status [run_status [list [info nameofexecutable] [file join $root scripts compare_liberty.tcl] {*}$args] \
        $output $output.err]
    set lines [split [string trim [read_text $output]] "\n"]
    puts "test_compare_liberty: $name: exit status $status, [lindex $lines end]"
    return [list $status $lines [string trim [read_text $output.err]]]
}

# Run a case that must succeed and print each of some lines
#   A line is written without its "compare_liberty: " prefix.
proc accepted {name expected args} {
    lassign [run_compare $name {*}$args] status lines errors
    set problems {}
    if {$status != 0} {
        lappend problems "exit status $status: [lindex $lines end]"
    }
    if {$errors ne ""} {
        lappend problems "printed errors: $errors"
    }
    foreach line $expected {
        if {[lsearch -exact $lines "compare_liberty: $line"] < 0} {
            lappend problems "printed no line '$line'"
        }
    }
    return $problems
}

# Run a case that must fail with a message and print no figure
proc refused {name pattern args} {
    lassign [run_compare $name {*}$args] status lines errors
    set problems [expect_refusal $status [lindex $lines end] "compare_liberty: FAIL: $pattern"]
    foreach line $lines {
        if {[string match "*largest difference*" $line] || [string match "*all cells:*" $line]} {
            lappend problems "printed a figure: '$line'"
        }
    }
    return $problems
}

set base [file join $cases base.lib]
set differ [file join $cases differ.lib]

# Equal files, and the same tables in ps
#   Every point ties at 0, so the first point of the first table stays.
set zero_delay "INV_X1 delay: largest difference 0.000 ps at Y from A cell_rise, slew 0.1 ns, load 0.01 pF\
    (8 points compared, 0 in one file only)"
set zero_slew "INV_X1 slew: largest difference 0.000 ps at Y from A rise_transition, slew 0.1 ns, load 0.01 pF,\
    0.00 % at Y from A rise_transition, slew 0.1 ns, load 0.01 pF (8 points compared, 0 in one file only)"
set zero_total "all cells: delay 0.000 ps, slew 0.000 ps, 0.00 %"
report_case compare_liberty equal/same_file [accepted equal_same_file [list $zero_delay $zero_slew $zero_total] \
    $base $base]
report_case compare_liberty equal/ps_against_ns [accepted equal_ps_against_ns [list $zero_delay $zero_slew $zero_total] \
    $base [file join $cases units_ps.lib]]
report_case compare_liberty equal/ns_against_ps [accepted equal_ns_against_ps \
    [list [string map {"0.1 ns" "100 ps"} $zero_delay] [string map {"0.1 ns" "100 ps"} $zero_slew] $zero_total] \
    [file join $cases units_ps.lib] $base]

# Known differences: the larger delay in the second table, the largest slew and share in different tables
set delay "INV_X1 delay: largest difference 0.500 ps at Y from A cell_fall, slew 0.1 ns, load 0.08 pF\
    (8 points compared, 0 in one file only)"
set slew "INV_X1 slew: largest difference 12.000 ps at Y from A fall_transition, slew 0.4 ns, load 0.08 pF,\
    10.00 % at Y from A rise_transition, slew 0.1 ns, load 0.01 pF (8 points compared, 0 in one file only)"
set buffer "BUF_X2 delay: largest difference 0.800 ps at Y from A cell_rise, slew 0.1 ns, load 0.08 pF\
    (4 points compared, 0 in one file only)"
report_case compare_liberty differences/every_cell [accepted differences_every_cell \
    [list $delay $slew $buffer "all cells: delay 0.800 ps, slew 12.000 ps, 10.00 %"] $base $differ]
report_case compare_liberty differences/named_cell [accepted differences_named_cell \
    [list $delay $slew "all cells: delay 0.500 ps, slew 12.000 ps, 10.00 %"] $base $differ INV_X1]

# Swapped files: the same differences, the share now of the 22 ps of differ.lib
report_case compare_liberty differences/swapped [accepted differences_swapped \
    [list $delay [string map {10.00 9.09} $slew] "all cells: delay 0.500 ps, slew 12.000 ps, 9.09 %"] \
    $differ $base INV_X1]

# Swapped files in the sourced script: equal magnitudes, shares of 2 over 20 and of 2 over 22 ps
set problems {}
if {[catch {
    set forward [dict get [compare_liberty::compare $base $differ INV_X1] totals]
    set backward [dict get [compare_liberty::compare $differ $base INV_X1] totals]
} message]} {
    lappend problems "the sourced script failed: $message"
} else {
    foreach figure {delay slew} {
        set one [lindex [dict get $forward $figure absolute] 0]
        set other [lindex [dict get $backward $figure absolute] 0]
        if {$one != $other} {
            lappend problems "$figure difference is $one one way and $other the other"
        }
    }
    lappend problems {*}[within "forward share (%)" [lindex [dict get $forward slew relative] 0] 10.0 1e-9]
    lappend problems {*}[within "backward share (%)" [lindex [dict get $backward slew relative] 0] \
        [expr {100.0 * 2 / 22}] 1e-9]
}
report_case compare_liberty differences/swapped_figures $problems

# Near differences: 0.100 and 0.101 ps in either order, and a tie
report_case compare_liberty near/larger_second [accepted near_larger_second \
    [list "INV_X1 delay: largest difference 0.101 ps at Y from A cell_fall, slew 0.1 ns, load 0.01 pF\
    (8 points compared, 0 in one file only)"] $base [file join $cases near_up.lib] INV_X1]
report_case compare_liberty near/larger_first [accepted near_larger_first \
    [list "INV_X1 delay: largest difference 0.101 ps at Y from A cell_rise, slew 0.1 ns, load 0.01 pF\
    (8 points compared, 0 in one file only)"] $base [file join $cases near_down.lib] INV_X1]
report_case compare_liberty near/tie_keeps_first [accepted near_tie_keeps_first \
    [list "INV_X1 delay: largest difference 0.200 ps at Y from A cell_rise, slew 0.1 ns, load 0.01 pF\
    (8 points compared, 0 in one file only)"] $base [file join $cases tie.lib] INV_X1]

# Bend points: a row and a column held by one file only, their values far off
report_case compare_liberty points/bend [accepted points_bend [list \
    "INV_X1 delay: largest difference 0.000 ps at Y from A cell_rise, slew 0.1 ns, load 0.01 pF\
    (8 points compared, 2 in one file only)" \
    "INV_X1 slew: largest difference 0.000 ps at Y from A rise_transition, slew 0.1 ns, load 0.01 pF,\
    0.00 % at Y from A rise_transition, slew 0.1 ns, load 0.01 pF (6 points compared, 4 in one file only)" \
    $zero_total] $base [file join $cases bend.lib] INV_X1]

# Index matching: 1e-9 apart is one point, 1e-6 apart is two
set problems {}
foreach {first second expected} {
    {0.1 0.4} {0.1 0.4000000001} {0 0 1 1}
    {0.1 0.4} {0.1 0.4000004} {0 0}
    {0 0.4} {0 0.25 0.4} {0 0 1 2}
} {
    set found [compare_liberty::common_positions $first 1.0 $second 1.0]
    if {$found ne $expected} {
        lappend problems "{$first} against {$second} paired {$found}, expected {$expected}"
    }
}
report_case compare_liberty points/index_match $problems

# Refusals
set problems [expect_error "compare in the sourced script" \
    {compare_liberty::compare $base [file join $cases no_table.lib] INV_X1} \
    "INV_X1 Y from A fall_transition: the table is in *base.lib but not in *no_table.lib"]
report_case compare_liberty refused/sourced $problems
foreach {name pattern second cells} {
    garbled "the Liberty reader refused *garbled.lib: *garbled.lib:29: '(' after values is never closed" garbled.lib {}
    no_cell "cell INV_X1 is missing from *no_cell.lib" no_cell.lib {}
    no_arc "INV_X1: arc Y from A is in *base.lib but not in *no_arc.lib" no_arc.lib INV_X1
    no_table "INV_X1 Y from A fall_transition: the table is in *base.lib but not in *no_table.lib" no_table.lib INV_X1
    no_common_point "INV_X1 Y from A cell_fall: no common point between *base.lib and *disjoint.lib" disjoint.lib INV_X1
    time_unit "*unit_us.lib: time_unit '1us' is neither 1ns nor 1ps" unit_us.lib INV_X1
    not_number "*not_number.lib: INV_X1 Y from A cell_fall: * '0.35O' in values is not a number" not_number.lib INV_X1
    not_finite "*nan.lib: INV_X1 Y from A rise_transition: * 'NaN' is not a finite number" nan.lib INV_X1
    load_unit "the load units differ: pF in *base.lib, fF in *load_ff.lib" load_ff.lib INV_X1
} {
    report_case compare_liberty refused/$name [refused refused_$name $pattern $base [file join $cases $second] {*}$cells]
}
report_case compare_liberty refused/arc_in_first [refused refused_arc_in_first \
    "INV_X1: arc Y from A when EN is in *no_arc.lib but not in *base.lib" [file join $cases no_arc.lib] $base INV_X1]
report_case compare_liberty refused/missing_file [refused refused_missing_file "no Liberty file *absent.lib" \
    $base [file join $cases absent.lib]]
report_case compare_liberty refused/unreadable [refused refused_unreadable "the Liberty reader refused *not a file" \
    $cases $base]
report_case compare_liberty refused/named_cell [refused refused_named_cell "cell NOR9 is missing from *base.lib" \
    $base $base NOR9]
report_case compare_liberty refused/usage [refused refused_usage "usage: *" $base]
report_case compare_liberty refused/option [refused refused_option "unknown option -cells*" $base $base -cells]

finish_test test_compare_liberty {} $scratch $start
