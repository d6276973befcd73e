# HBT headroom deck tests

# Find the project, the deck, its harness, the kit's LVS and the case drawer
source [file join [file dirname [file normalize [info script]]] common.tcl]
set pdk_root [require_env PDK_ROOT hbt]
set python [require_env PYTHON_EXE hbt]
set harness [file join $root decks flank.tcl]
set deck [file join $root decks hbt_headroom.lvs]
set device_deck [file join $root decks device_class.lvs]
set limits [file join $root decks hbt_headroom.tcl]
set case_dir [file join $root tests cases hbt]
set supplies_dir [file join $case_dir supplies]
set limits_dir [file join $case_dir limits]
set kit_lvs [file join $pdk_root ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
set scratch_root [file join $root build tests hbt.[pid]]
set gds_dir [file join $scratch_root gds]
set missing [file join $scratch_root missing]
set start [clock milliseconds]
set most_runs 4
file delete -force $scratch_root
file mkdir $scratch_root
if {![file isfile $kit_lvs]} {
    puts "fail: hbt/kit_lvs: no kit LVS at $kit_lvs"
    exit 1
}

# Draw the cases
draw_cases hbt $python $case_dir $gds_dir $scratch_root

# Read the limit as the harness passes it
set interpreter [interp create -safe]
$interpreter eval [read_text $limits]
set vce_limit [$interpreter eval {set limit(vce)}]
interp delete $interpreter
puts "test_hbt: the limit is $vce_limit V"

# Work out an npn13G2's spans by hand: collector high less emitter low, and emitter high less collector low
proc hand_spans {collector emitter} {
    lassign $collector collector_low collector_high
    lassign $emitter emitter_low emitter_high
    return [list [expr {$collector_high - $emitter_low}] [expr {$emitter_high - $collector_low}]]
}

# Give the BiNMOS buffer's spans at a supply: C on VDD, E on the port Y, which swings from VSS to VDD
proc binmos_spans {volts {turned 0}} {
    set vdd [list $volts $volts]
    set port [list 0 $volts]
    set spans [expr {$turned ? [hand_spans $port $vdd] : [hand_spans $vdd $port]}]
    puts "test_hbt: BiNMOS at $volts V[expr {$turned ? ", turned round" : ""}] by hand: C-E, E-C [join $spans {, }] V"
    return [list $spans]
}

# List the deck cases: name, GDS, top cell, batch, exit status, the categories it must print and what its
# output and log must hold
#   Cases of one batch share a supplies file and are judged in one run; a batch of one case runs on the
#   case alone. Each 'marker PATTERN' matches one marker line, and a case prints as many markers as it
#   has patterns; 'spans {{C-E E-C} ...}' gives every npn13G2 line of the case in the log, left to right;
#   'log PATTERN' matches a line of the run's log, and 'case_log PATTERN' a line of the log charged to the case.
set batches {
    at_3v3 3v3 at_1v45 1v45 at_1v40 1v40 at_1v2 binmos pair pair no_npn 3v3
}
set deck_cases [list \
    binmos_3v3 binmos BINMOS at_3v3 1 vce_headroom [list \
        marker {*vce_headroom in BINMOS at (0.000, 0.000) npn13G2 *: C on VDD (3.3 V), E on Y (0 to 3.3 V); span 3.3 V with C above E, above the 1.4 V limit} \
        spans [binmos_spans 3.3]] \
    binmos_1v45 binmos BINMOS at_1v45 1 vce_headroom [list \
        marker {*vce_headroom in BINMOS at (0.000, 0.000) npn13G2 *: C on VDD (1.45 V), E on Y (0 to 1.45 V); span 1.45 V with C above E, above the 1.4 V limit} \
        spans [binmos_spans 1.45] \
        log {hbt_headroom: 1 npn13G2 judged against 1.4 V}] \
    binmos_1v40 binmos BINMOS at_1v40 0 {} [list \
        spans [binmos_spans 1.40] \
        log {hbt_headroom: 1 npn13G2 judged against 1.4 V}] \
    binmos_1v2 binmos BINMOS at_1v2 0 {} [list \
        spans [binmos_spans 1.2] \
        log {hbt_headroom: 1 npn13G2 judged against 1.4 V}] \
    binmos_turned binmos_turned BINMOS at_3v3 1 vce_headroom [list \
        marker {*vce_headroom in BINMOS at (0.000, 0.000) npn13G2 *: C on Y (0 to 3.3 V), E on VDD (3.3 V); span 3.3 V with E above C, above the 1.4 V limit} \
        spans [binmos_spans 3.3 1]] \
    follower follower HBT_CASE at_3v3 1 vce_headroom [list \
        marker {*vce_headroom in HBT_CASE at (0.000, 0.000) npn13G2 *: C on VDD (3.3 V), E on * (0 to 3.3 V); span 3.3 V with C above E, above the 1.4 V limit} \
        spans [list [hand_spans {3.3 3.3} {0 3.3}]]] \
    unwired unwired HBT_CASE at_3v3 1 unranged_net [list \
        marker {*unranged_net in HBT_CASE at (*) net * on C of npn13G2 * reaches no supply or port} \
        marker {*unranged_net in HBT_CASE at (*) net * on E of npn13G2 * reaches no supply or port} \
        case_log {hbt_headroom: npn13G2 * in * at (*): C on * (no range), E on * (no range): not ranged}] \
    pair_high_first pair_high_first HBT_CASE pair 1 vce_headroom [list \
        marker {*vce_headroom in HBT_CASE at (0.000, 0.000) npn13G2 *: C on V3 (3.3 V), E on VSS (0 V); span 3.3 V with C above E, above the 1.4 V limit} \
        spans [list [hand_spans {3.3 3.3} {0 0}] [hand_spans {1.2 1.2} {0 0}]]] \
    pair_low_first pair_low_first HBT_CASE pair 1 vce_headroom [list \
        marker {*vce_headroom in HBT_CASE at (10.000, 0.000) npn13G2 *: C on V3 (3.3 V), E on VSS (0 V); span 3.3 V with C above E, above the 1.4 V limit} \
        spans [list [hand_spans {1.2 1.2} {0 0}] [hand_spans {3.3 3.3} {0 0}]]] \
    no_npn no_npn HBT_CASE no_npn 0 {} [list \
        spans {} \
        log {hbt_headroom: 0 npn13G2 judged against 1.4 V}] \
    npn13g2v npn13g2v HBT_CASE no_npn 0 {} [list \
        spans {} \
        case_log {hbt_headroom: npn13G2v * in * at (*): not judged, because its minimum BVCEO is 2.2 V (process specification section 3.3)} \
        log {hbt_headroom: 1 npn13G2v not judged}] \
]

# List the device-class cases of a substrate that a ptap1 holds under a bipolar terminal: name, GDS, top cell
set held_cases {held_substrate_npn held_substrate_npn HBT_CASE held_substrate_pnp held_substrate_pnp HBT_CASE}

# List the refusals: name, deck, options, GDS, top cell, supplies file and what the cannot-judge line must say
set refusals [list \
    limits_missing_file $deck [list -limits $missing.tcl] binmos BINMOS binmos "*cannot read the limits file $missing.tcl" \
    limits_garbled $deck [list -limits [file join $limits_dir garbled.tcl]] binmos BINMOS binmos \
        {*garbled.tcl sets limit(vce) to '1.4V', which is no finite number} \
    limits_negative $deck [list -limits [file join $limits_dir negative.tcl]] binmos BINMOS binmos \
        {*negative.tcl sets limit(vce) to -1.4; a limit must be above 0} \
    limits_zero $deck [list -limits [file join $limits_dir zero.tcl]] binmos BINMOS binmos \
        {*zero.tcl sets limit(vce) to 0.0; a limit must be above 0} \
    limits_twice $deck [list -limits [file join $limits_dir twice.tcl]] binmos BINMOS binmos \
        {*twice.tcl sets limit(vce) 2 times} \
    limits_empty $deck [list -limits [file join $limits_dir empty.tcl]] binmos BINMOS binmos \
        {*empty.tcl sets no limit(NAME) value} \
    limits_no_vce $deck [list -limits [file join $limits_dir no_vce.tcl]] binmos BINMOS binmos \
        {*KLayout stopped: ERROR*no_vce.tcl sets no limit(vce)*} \
    limits_not_given $deck {} binmos BINMOS binmos {*reads limits; give them with -limits FILE} \
    limits_to_other_deck $device_deck [list -limits $limits] binmos BINMOS binmos {*reads no limits, yet -limits * is given} \
    limits_given_twice $deck [list -limits $limits -limits $limits] binmos BINMOS binmos {*-limits is given twice} \
    unknown_class [file join $case_dir unknown_class.lvs] {} npn13g2v HBT_CASE 3v3 \
        {*KLayout stopped: ERROR*device class npn13G2x (device *) is not one that decks/net_voltages.rb knows*} \
]

# Queue a harness run
proc queue_harness {name case_deck options gds top supplies judge} {
    global runs harness reports supplies_dir
    set stem [report_stem $case_deck $gds $top]
    dict set reports $stem 1
    lappend runs $name [list [info nameofexecutable] $harness {*}$options $case_deck $gds $top \
        [file join $supplies_dir $supplies.tcl]] $stem $judge
}

# Queue the kit's extraction of the BiNMOS case first, as the longest run
set runs {}
set reports {}
set kit_dir [file join $scratch_root kit_lvs]
lappend runs kit_extracts_one_npn [list $python $kit_lvs --layout=[file join $gds_dir binmos.gds] --topcell=BINMOS \
    --run_dir=$kit_dir --net_only] "" [list judge_extraction [file join $kit_dir binmos_extracted.cir]]

# Queue each batch of deck cases, in one library GDS unless it holds one case
foreach {batch supplies} $batches {
    set batch_cases {}
    set batch_judges {}
    set tops {}
    set members {}
    foreach {name gds top case_batch expected categories requirements} $deck_cases {
        if {$case_batch eq $batch} {
            lappend members $name
        }
    }
    if {[llength $members] == 1} {
        foreach {name gds top case_batch expected categories requirements} $deck_cases {
            if {$name eq [lindex $members 0]} {
                set path [file join $gds_dir $gds.gds]
                queue_harness $name $deck [list -limits $limits] $path $top $supplies \
                    [list judge_deck $expected $categories $requirements [list [report_stem $deck $path $top].log ""]]
            }
        }
        continue
    }
    set batch_gds [file join $scratch_root batch_$batch.gds]
    set log [report_stem $deck $batch_gds FLANK_LIBRARY].log
    foreach {name gds top case_batch expected categories requirements} $deck_cases {
        if {$case_batch ne $batch} {
            continue
        }
        lappend batch_cases $name [file join $gds_dir $gds.gds] $top
        dict set batch_judges $name [list judge_deck $expected $categories $requirements [list $log $name]]
        dict set tops $name $top
    }
    set origins [build_batch hbt $python $batch_gds $batch_cases {}]
    queue_harness batch_$batch $deck [list -limits $limits] $batch_gds FLANK_LIBRARY $supplies \
        [list judge_batch test_hbt hbt $origins $tops $batch_judges]
}

# Queue the device-class cases, which must hold the substrate at VSS
set held_gds [file join $scratch_root batch_held.gds]
set held_batch {}
set held_judges {}
set held_tops {}
foreach {name gds top} $held_cases {
    lappend held_batch $name [file join $gds_dir $gds.gds] $top
    dict set held_judges $name [list judge_held [report_stem $device_deck $held_gds FLANK_LIBRARY].log $name]
    dict set held_tops $name $top
}
set held_origins [build_batch hbt $python $held_gds $held_batch {}]
queue_harness batch_held $device_deck {} $held_gds FLANK_LIBRARY core \
    [list judge_batch test_hbt hbt $held_origins $held_tops $held_judges]

# Queue the refusals
foreach {name case_deck options gds top supplies pattern} $refusals {
    queue_harness $name $case_deck $options [file join $gds_dir $gds.gds] $top $supplies [list judge_refusal $pattern]
}

# Queue the deck run straight from KLayout with limits that the harness would refuse, which it must refuse too
set direct_report [file join $scratch_root direct.lyrdb]
foreach {name value pattern} {
    deck_limit_garbled 1.4V {*gives no number as limit(vce) ('1.4V')*}
    deck_limit_zero 0 {*sets limit(vce) to 0.0; it must be above 0*}
    deck_limit_negative -0.1 {*sets limit(vce) to -0.1; it must be above 0*}
} {
    lappend runs $name [list klayout -b -r $deck -rd input=[file join $gds_dir binmos.gds] -rd top=BINMOS \
        -rd supplies=[file join $supplies_dir binmos.tcl] -rd report=$direct_report -rd limits=$limits \
        -rd limit_vce=$value] "" [list judge_direct $pattern]
}

# Judge a direct KLayout run that must stop with a message
proc judge_direct {pattern status output} {
    set problems {}
    if {$status == 0} {
        lappend problems "klayout exited with status 0"
    }
    if {![string match $pattern $output]} {
        lappend problems "the output does not match '$pattern': [string trim $output]"
    }
    if {[string match "*flank: finished*" $output]} {
        lappend problems "the deck ran to its end"
    }
    return $problems
}

# Judge the kit's extraction: exactly one npn13G2, its collector on VDD and its emitter on Y
proc judge_extraction {netlist status output} {
    if {$status != 0} {
        return [list "run_lvs.py exited with status $status"]
    }
    if {![file isfile $netlist]} {
        return [list "run_lvs.py wrote no netlist $netlist"]
    }
    set npn {}
    foreach line [split [read_text $netlist] "\n"] {
        if {[regexp {^Q\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> collector base emitter substrate class]} {
            lappend npn [list $class $collector $base $emitter $substrate]
        }
    }
    puts "test_hbt: the kit extracts from binmos.gds [llength $npn] bipolar device lines: [join $npn {; }]"
    if {[llength $npn] != 1} {
        return [list "[llength $npn] bipolar devices, expected one npn13G2"]
    }
    lassign [lindex $npn 0] class collector base emitter substrate
    set problems {}
    foreach {what value wanted} [list class $class npn13G2 collector $collector VDD emitter $emitter Y substrate $substrate VSS] {
        if {$value ne $wanted} {
            lappend problems "the $what is $value, expected $wanted"
        }
    }
    return $problems
}

# Read the npn13G2 lines of a deck's log; returns the spans {C-E E-C} of each, left to right
#   log is the log's path and the case whose lines are read, or "" for all. A
#   line that starts as an npn13G2 line but does not parse is an error.
proc log_spans {log} {
    lassign $log path case
    set found {}
    foreach line [split [read_text $path] "\n"] {
        if {![string match "hbt_headroom: npn13G2 * in *; spans *" $line]} {
            continue
        }
        if {![regexp {^hbt_headroom: npn13G2 \S+ in (\S+) at \(([-0-9.]+), [-0-9.]+\): .*; spans C-E ([-0-9.e]+) V, E-C ([-0-9.e]+) V$} \
                $line -> cell x forward reverse]} {
            error "cannot read the log line '$line'"
        }
        if {$case ne "" && $cell ne $case && ![string match $case/* $cell]} {
            continue
        }
        lappend found [list $x $forward $reverse]
    }
    return [lmap entry [lsort -real -index 0 $found] {lrange $entry 1 2}]
}

# Read the log lines charged to a case, or all of them
proc case_lines {log} {
    lassign $log path case
    set lines [split [read_text $path] "\n"]
    if {$case eq ""} {
        return $lines
    }
    return [lsearch -all -inline -regexp $lines "^hbt_headroom: \\S+ \\S+ in ${case}(/\\S+)? at "]
}

# Judge a deck run
proc judge_deck {expected categories requirements log status output} {
    set problems [judge_markers $expected $categories $requirements $status $output]
    if {$status == 2} {
        return $problems
    }
    foreach {kind value} $requirements {
        switch -- $kind {
            marker {}
            log {
                if {[lsearch -glob [split [read_text [lindex $log 0]] "\n"] $value] < 0} {
                    lappend problems "no log line matches '$value'"
                }
            }
            case_log {
                if {[lsearch -glob [case_lines $log] $value] < 0} {
                    lappend problems "no log line of the case matches '$value'"
                }
            }
            spans {
                set spans [log_spans $log]
                if {[llength $spans] != [llength $value]} {
                    lappend problems "[llength $spans] npn13G2 lines in the log, expected [llength $value]"
                    continue
                }
                foreach got $spans reference $value {
                    foreach label {C-E E-C} span $got span_reference $reference {
                        if {abs($span - $span_reference) > 1e-6} {
                            lappend problems "npn13G2 span $label $span V, expected $span_reference V"
                        }
                    }
                }
            }
            default {
                error "unknown requirement $kind"
            }
        }
    }
    return $problems
}

# Judge a device-class case that must find nothing, with its thin NMOS at 1.2 V from G to B
proc judge_held {path case status output} {
    set problems {}
    if {$status != 0} {
        lappend problems "exit status $status, expected 0: [string trim $output]"
    }
    set lines [lsearch -all -inline -glob [split [read_text $path] "\n"] "device_class: sg13_lv_nmos * in $case at (*): spans *"]
    if {[llength $lines] != 1} {
        return [lappend problems "[llength $lines] sg13_lv_nmos lines of the case in the log, expected 1"]
    }
    if {![string match {*spans G-S 1.2, G-D 1.2, G-B 1.2 V} [lindex $lines 0]]} {
        lappend problems "'[lindex $lines 0]' does not give 1.2 V from G to B"
    }
    return $problems
}

# Run every case, a few at a time
run_queued test_hbt hbt $runs $most_runs

# Remove the scratch folder and the harness's reports
finish_test test_hbt [dict keys $reports] $scratch_root $start
