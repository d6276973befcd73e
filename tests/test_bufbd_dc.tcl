# BUFBD_X2 DC bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
require_env PDK_ROOT bufbd_dc
set cases [file join $root tests cases bufbd_dc]
set scratch [file join $root build tests bufbd_dc.[pid]]
file delete -force $scratch
file mkdir $scratch

# Run the bench on one netlist; returns its exit status, output, errors and table path
proc run_bench {name netlist} {
    global root scratch
    set log [file join $scratch $name.log]
    set table [file join $scratch $name.txt]
    set status [run_status [list [info nameofexecutable] [file join $root study bufbd_dc.tcl] \
        -netlist $netlist -work [file join $scratch work_$name] -out $table] $log $log.err]
    return [list $status [read_text $log] [string trim [read_text $log.err]] $table]
}

# Run the bench on a netlist it must refuse; returns the problems
proc refused_case {name netlist pattern} {
    lassign [run_bench $name $netlist] status output message table
    puts "test_bufbd_dc: $name: exit status $status, $message"
    set problems [expect_refusal $status $message $pattern]
    if {[file exists $table]} {
        lappend problems "wrote a table all the same"
    }
    return $problems
}

# Run the bench on a netlist it must accept and compare MP alone with the bench; returns the problems
#   The share is worked out here again from the printed currents, so a bench
#   that misjudges its own check still fails.
proc agreement_case {name netlist} {
    lassign [run_bench $name $netlist] status output message table
    puts "test_bufbd_dc: $name: exit status $status"
    set problems {}
    if {$status != 0} {
        return [list "exit status $status: $message"]
    }
    if {![regexp {check at tt, A low: MP alone draws (\S+) pA from its bulk source, the bench sums (\S+) pA} \
            $output -> alone bench]} {
        return [list "printed no check line"]
    }
    puts "test_bufbd_dc: $name: MP alone $alone pA, bench $bench pA"
    if {![string is double -strict $alone] || ![string is double -strict $bench] || $bench <= 0.0} {
        return [list "MP alone '$alone' pA and the bench '$bench' pA are not a forward current"]
    }
    if {abs($alone - $bench) > 0.01 * $bench} {
        lappend problems "MP alone draws $alone pA, the bench sums $bench pA, more than 1% apart"
    }
    if {![file exists $table]} {
        lappend problems "wrote no table $table"
    } else {
        set rows [regexp -all -line {^(tt|ss) .* (low|high) } [read_text $table]]
        if {$rows != 4} {
            lappend problems "the table holds $rows rows, expected 4"
        }
    }
    return $problems
}

# Compare the supply current at tt with the leakage of the committed typical Liberty
#   The characteriser works its leakage out in runs of its own, so the two
#   figures come from two simulations of the same netlist.
source [file join $root scripts liberty.tcl]
proc leakage_case {} {
    global root
    lassign [run_bench leakage [file join $root build extracted BUFBD_X2.spice]] status output message table
    if {$status != 0} {
        return [list "exit status $status: $message"]
    }
    set library [liberty::read [file join $root lib flank_hv_tt_3p30V_25C.lib]]
    set cell [liberty::group $library cell BUFBD_X2]
    set problems {}
    foreach {state when} {low !A high A} {
        if {![regexp -line "^tt +3.30 +25 +$state +\\S+ +\\S+ +(\\S+) " [read_text $table] -> bench]} {
            lappend problems "the table holds no tt row with A $state"
            continue
        }
        set liberty ""
        foreach group [liberty::groups $cell leakage_power] {
            if {[string trim [liberty::attr $group when] "\""] eq $when} {
                set liberty [expr {[liberty::attr $group value] / 3.3}]
            }
        }
        if {$liberty eq ""} {
            lappend problems "the Liberty has no leakage_power when $when"
            continue
        }
        puts [format "test_bufbd_dc: leakage: A %s, bench %s pA, Liberty %.4g pA" $state $bench $liberty]
        if {abs($bench - $liberty) > 0.02 * $liberty} {
            lappend problems "A $state: the bench draws $bench pA from VDD, the Liberty gives $liberty pA"
        }
    }
    return $problems
}
report_case bufbd_dc leakage/liberty [leakage_case]

# Second simulation on the extracted netlist, the schematic and MP drawn as two fingers
report_case bufbd_dc second_simulation/extracted \
    [agreement_case extracted [file join $root build extracted BUFBD_X2.spice]]
report_case bufbd_dc second_simulation/schematic \
    [agreement_case schematic [file join $root cells BUFBD_X2 BUFBD_X2.spice]]
report_case bufbd_dc second_simulation/fingers \
    [agreement_case fingers [file join $cases fingers.spice]]

# Refused netlists and a failing ngspice run
report_case bufbd_dc input/missing_netlist \
    [refused_case missing_netlist [file join $scratch none.spice] "*no netlist*"]
report_case bufbd_dc input/garbled_line \
    [refused_case garbled_line [file join $cases garbled.spice] "*cannot read parameter 'l='*"]
report_case bufbd_dc input/no_island_pmos \
    [refused_case no_island_pmos [file join $cases no_island.spice] "*holds no sg13_hv_pmos*"]
report_case bufbd_dc input/two_island_pmos \
    [refused_case two_island_pmos [file join $cases two_islands.spice] "*holds 2 sg13_hv_pmos*not fingers of one device"]
report_case bufbd_dc input/ngspice_fails \
    [refused_case ngspice_fails [file join $cases nokit.spice] "*ngspice failed*nokit_hv_nmos*"]

file delete -force $scratch
