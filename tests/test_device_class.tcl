# Device-class deck tests

# Find the project, the deck, its harness, the kit's LVS and the case drawer
source [file join [file dirname [file normalize [info script]]] common.tcl]
set pdk_root [require_env PDK_ROOT device_class]
set python [require_env PYTHON_EXE device_class]
set harness [file join $root decks flank.tcl]
set deck [file join $root decks device_class.lvs]
set flank_supplies [file join $root decks supplies flank.tcl]
set case_dir [file join $root tests cases device_class]
set supplies_dir [file join $case_dir supplies]
set stand_in [file join $case_dir stand_in.lvs]
set gate_oxide [file join $root scripts gate_oxide.py]
set kit_lvs [file join $pdk_root ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
set scratch_root [file join $root build tests device_class.[pid]]
set gds_dir [file join $scratch_root gds]
set missing [file join $scratch_root missing]
set start [clock milliseconds]
set most_runs 4
file delete -force $scratch_root
file mkdir $scratch_root

# Require the built inverter and the kit's LVS
require_built_gds device_class INV_X1
if {![file isfile $kit_lvs]} {
    puts "fail: device_class/kit_lvs: no kit LVS at $kit_lvs"
    exit 1
}

# Draw the cases
draw_cases device_class $python $case_dir $gds_dir $scratch_root

# Find the span between two ranges
proc span {first second} {
    lassign $first low high
    lassign $second other_low other_high
    return [expr {max(abs($high - $other_low), abs($other_high - $low))}]
}

# Work out INV_X1's spans by hand
#   A and Y are ports from VSS to VDD; the untied NWell takes VDD and the untied substrate VSS.
set inverter_ranges {A {0 3.3} Y {0 3.3} VDD {3.3 3.3} VSS {0 0} nwell {3.3 3.3} substrate {0 0}}
set inverter_devices {sg13_hv_nmos {A VSS Y substrate} sg13_hv_pmos {A VDD Y nwell}}
set inverter_spans {}
foreach {class terminals} $inverter_devices {
    lassign [lmap net $terminals {dict get $inverter_ranges $net}] gate source drain bulk
    set spans [list [span $gate $source] [span $gate $drain] [span $gate $bulk]]
    puts "test_device_class: INV_X1 $class by hand: G-S, G-D, G-B [join $spans {, }] V"
    lappend inverter_spans spans [list $class $spans]
}

# Expect a thin PMOS whose NWell is held by ties to VCORE and VDD, whichever tie comes first
set held_both_ties {
    marker {*lv_overstress in DEVICE_CASE at (*) sg13_lv_pmos *: G on VCORE (1.2 V), S on VCORE (1.2 V), D on VCORE (1.2 V), B on * (1.2 to 3.3 V); largest span 2.1 V from G to B, above 1.65 V}
    spans {sg13_lv_pmos {0 0 2.1}}
}

# List the deck cases: name, GDS, top cell, supplies file, exit status, the categories it must print and
# what its output and log must hold
#   Each 'marker PATTERN' matches one marker line, and a run prints as many markers as it has patterns;
#   'line' and 'no_line' match the harness's output, 'log' the deck's log, and 'spans {CLASS {G-S G-D G-B}}'
#   gives the only MOS of that class in the log and its spans.
set deck_cases [list \
    case_a case_a CASE_A flank 1 lv_overstress {
        marker {*lv_overstress in CASE_A at (3.265, 1.250) sg13_lv_nmos *: G on VSS (0 V), S on VSS (0 V), D on A (0 to 3.3 V), B on VSS (0 V); largest span 3.3 V from G to D, above 1.65 V}
        spans {sg13_lv_nmos {0 3.3 0}}
    } \
    span_gate_high_1v65 span_gate_high DEVICE_CASE span_1v65 0 {} {
        spans {sg13_lv_nmos {1.65 1.65 1.65}}
    } \
    span_gate_high_1v66 span_gate_high DEVICE_CASE span_1v66 1 lv_overstress {
        marker {*lv_overstress in DEVICE_CASE at (*) sg13_lv_nmos *: G on VDD (1.66 V), S on VSS (0 V), D on VSS (0 V), B on * (0 V); largest span 1.66 V from G to S, above 1.65 V}
    } \
    span_gate_high_float span_gate_high DEVICE_CASE span_float 0 {} {
        spans {sg13_lv_nmos {1.65 1.65 1.65}}
    } \
    span_gate_low_1v65 span_gate_low DEVICE_CASE span_1v65 0 {} {
        spans {sg13_lv_nmos {1.65 1.65 0}}
    } \
    span_gate_low_1v66 span_gate_low DEVICE_CASE span_1v66 1 lv_overstress {
        marker {*lv_overstress in DEVICE_CASE at (*) sg13_lv_nmos *: G on VSS (0 V), S on VDD (1.66 V), D on VDD (1.66 V), B on * (0 V); largest span 1.66 V from G to S, above 1.65 V}
    } \
    hv_nmos_0595 hv_nmos_0595 DEVICE_CASE flank 1 hv_short_channel {
        marker {*hv_short_channel in DEVICE_CASE at (*) sg13_hv_nmos *: G on VDD (3.3 V), S on VSS (0 V), D on VSS (0 V), B on * (0 V); largest span 3.3 V from G to S, above 1.65 V; L 0.595 um is below the rated 0.60 um}
    } \
    hv_nmos_0600 hv_nmos_0600 DEVICE_CASE flank 0 {} {
        spans {sg13_hv_nmos {3.3 3.3 3.3}}
    } \
    hv_pmos_0495 hv_pmos_0495 DEVICE_CASE flank 1 hv_short_channel {
        marker {*hv_short_channel in DEVICE_CASE at (*) sg13_hv_pmos *: G on VSS (0 V), S on VDD (3.3 V), D on VDD (3.3 V), B on * (3.3 V); largest span 3.3 V from G to S, above 1.65 V; L 0.495 um is below the rated 0.50 um}
    } \
    hv_pmos_0500 hv_pmos_0500 DEVICE_CASE flank 0 {} {
        spans {sg13_hv_pmos {3.3 3.3 3.3}}
    } \
    hv_nmos_0595_1v65 hv_nmos_0595 DEVICE_CASE span_1v65 0 {} {
        spans {sg13_hv_nmos {1.65 1.65 1.65}}
    } \
    largest_gate_source largest_gate_source DEVICE_CASE four 1 lv_overstress {
        marker {*lv_overstress in DEVICE_CASE at (*) sg13_lv_nmos *: G on V1 (0.5 V), S on V3 (3 V), D on V2 (1.2 V), B on * (0 V); largest span 2.5 V from G to S, above 1.65 V}
        spans {sg13_lv_nmos {2.5 0.7 0.5}}
    } \
    largest_gate_drain largest_gate_drain DEVICE_CASE four 1 lv_overstress {
        marker {*lv_overstress in DEVICE_CASE at (*) sg13_lv_nmos *: G on V1 (0.5 V), S on V2 (1.2 V), D on V3 (3 V), B on * (0 V); largest span 2.5 V from G to D, above 1.65 V}
        spans {sg13_lv_nmos {0.7 2.5 0.5}}
    } \
    largest_gate_bulk largest_gate_bulk DEVICE_CASE four 1 lv_overstress {
        marker {*lv_overstress in DEVICE_CASE at (*) sg13_lv_nmos *: G on V3 (3 V), S on V2 (1.2 V), D on V1 (0.5 V), B on * (0 V); largest span 3 V from G to B, above 1.65 V}
        spans {sg13_lv_nmos {1.8 2.5 3}}
    } \
    resistor_rppd_carries carry_rppd DEVICE_CASE flank 1 lv_overstress {
        marker {*lv_overstress in DEVICE_CASE at (*) sg13_lv_nmos *: G on * (3.3 V), S on VSS (0 V), D on VSS (0 V), B on * (0 V); largest span 3.3 V from G to S, above 1.65 V}
        log {device_class: * 1 ranged through devices, 0 with no range}
    } \
    resistor_rsil_carries carry_rsil DEVICE_CASE flank 1 lv_overstress {
        marker {*lv_overstress in DEVICE_CASE at (*) sg13_lv_nmos *: G on * (3.3 V), S on VSS (0 V), D on VSS (0 V), B on * (0 V); largest span 3.3 V from G to S, above 1.65 V}
        log {device_class: * 1 ranged through devices, 0 with no range}
    } \
    diode_carries carry_dpantenna DEVICE_CASE flank 1 lv_overstress {
        marker {*lv_overstress in DEVICE_CASE at (*) sg13_lv_nmos *: G on * (3.3 V), S on VSS (0 V), D on VSS (0 V), B on * (0 V); largest span 3.3 V from G to S, above 1.65 V}
        log {device_class: * 1 ranged through devices, 0 with no range}
    } \
    gate_blocks block_gate DEVICE_CASE flank 1 unranged_net {
        marker {*unranged_net in DEVICE_CASE at (*) net * on G of sg13_hv_nmos *, G of sg13_lv_nmos * reaches no supply or port}
    } \
    capacitor_blocks block_cmim DEVICE_CASE flank 1 unranged_net {
        marker {*unranged_net in DEVICE_CASE at (*) net * on G of sg13_lv_nmos *, mim_btm of cap_cmim * reaches no supply or port}
    } \
    inv_x1_spans inv_x1 INV_X1 flank 0 {} $inverter_spans \
    port_no_domain port_gate DEVICE_CASE core 1 lv_overstress {
        marker {*lv_overstress in DEVICE_CASE at (*) sg13_lv_nmos *: G on P (0 to 3.3 V), S on VSS (0 V), D on VSS (0 V), B on * (0 V); largest span 3.3 V from G to S, above 1.65 V}
        no_line {flank: domain line:*}
    } \
    port_domain port_gate DEVICE_CASE core_domain 0 {} {
        line {flank: domain line: P takes the range up to VCORE, because the level shifter ahead of P swings only to VCORE}
        spans {sg13_lv_nmos {1.2 1.2 1.2}}
    } \
    held_substrate held_substrate DEVICE_CASE core 0 {} {
        spans {sg13_lv_nmos {1.2 1.2 1.2}}
    } \
    diode_island diode_island DEVICE_CASE core 1 lv_overstress {
        marker {*lv_overstress in DEVICE_CASE at (*) sg13_lv_nmos *: G on VCORE (1.2 V), S on VSS (0 V), D on VSS (0 V), B on * (0 to 3.3 V); largest span 2.1 V from G to B, above 1.65 V}
        spans {sg13_lv_nmos {1.2 1.2 2.1}}
    } \
    shorted_substrate shorted_substrate DEVICE_CASE core 1 lv_overstress {
        marker {*lv_overstress in DEVICE_CASE at (*) sg13_lv_nmos *: G on * (0 to 3.3 V), S on VSS (0 V), D on VSS (0 V), B on * (0 to 3.3 V); largest span 3.3 V from G to S, above 1.65 V}
    } \
    two_ties two_ties DEVICE_CASE core 1 lv_overstress $held_both_ties \
    two_ties_swapped two_ties_swapped DEVICE_CASE core 1 lv_overstress $held_both_ties \
]

# List the refusals: name, deck, GDS, top cell, supplies file and what the cannot-judge line must say
set refusals [list \
    supplies_missing $deck supplies_refused DEVICE_CASE $missing.tcl "*cannot read the supplies file $missing.tcl" \
    supplies_garbled $deck supplies_refused DEVICE_CASE garbled {*garbled.tcl line 4: cannot read 'supply VCORE 1.2 V'*} \
    supplies_empty $deck supplies_refused DEVICE_CASE empty {*empty.tcl names no supply} \
    supply_twice $deck supplies_refused DEVICE_CASE twice {*twice.tcl line 5: supply VCORE is named twice} \
    supply_absent $deck supply_absent DEVICE_CASE absent \
        {*KLayout stopped: ERROR*DEVICE_CASE has no top-level label VIO; label every supply and pin of every placed cell*} \
    no_supply_label $deck no_supply_label DEVICE_CASE flank \
        {*KLayout stopped: ERROR*DEVICE_CASE has no top-level label VDD; label every supply and pin of every placed cell*} \
    domain_not_supply $deck supplies_refused DEVICE_CASE domain_not_supply \
        {*domain_not_supply.tcl line 6: domain supply VIO is not a supply} \
    domain_on_supply $deck supplies_refused DEVICE_CASE domain_on_supply \
        {*domain_on_supply.tcl line 6: VCORE is a supply and takes no domain} \
    domain_twice $deck supplies_refused DEVICE_CASE domain_twice {*domain_twice.tcl line 7: port P is given two domains} \
    domain_no_reason $deck supplies_refused DEVICE_CASE domain_no_reason \
        {*domain_no_reason.tcl line 6: cannot read 'domain P VCORE'*} \
    domain_not_applied $stand_in supplies_refused DEVICE_CASE core_domain \
        {*the report lists the domain lines {}, the supplies file {domain P VCORE the level shifter ahead of P swings only to VCORE}*} \
    missing_top $deck supplies_refused NOPE flank {*has no cell NOPE} \
]

# List the gate-oxide comparisons: name, clean GDS, patched GDS, cell, exit status and a line it must print
set oxide_cases [list \
    oxide_removed inv_x1 inv_x1_thin_pmos INV_X1 0 {gate_oxide: the ThickGateOx over 1 of 1 PMOS gates of INV_X1 changed} \
    oxide_unchanged inv_x1 inv_x1 INV_X1 1 {gate_oxide: the ThickGateOx over the 1 PMOS gates of INV_X1 did not change} \
    oxide_missing_file inv_x1 $missing INV_X1 2 "gate_oxide: cannot compare: cannot read $missing.gds*" \
    oxide_missing_cell inv_x1 port_gate INV_X1 2 {gate_oxide: cannot compare: *port_gate.gds has no cell INV_X1} \
    oxide_no_pmos port_gate port_gate DEVICE_CASE 2 {gate_oxide: cannot compare: *port_gate.gds has no PMOS gate in DEVICE_CASE} \
]

# Name a supplies file
proc supplies_path {name} {
    global flank_supplies supplies_dir
    if {$name eq "flank"} {
        return $flank_supplies
    }
    if {[file pathtype $name] eq "absolute"} {
        return $name
    }
    return [file join $supplies_dir $name.tcl]
}

# Queue a harness run
proc queue_harness {name case_deck gds top supplies judge} {
    global runs harness reports
    set stem [report_stem $case_deck $gds $top]
    dict set reports $stem 1
    lappend runs $name [list [info nameofexecutable] $harness $case_deck $gds $top [supplies_path $supplies]] \
        $stem $judge
}

# Queue every run, the kit's LVS first as the longest
set runs {}
set reports {}
lappend runs case_a_kit_lvs [list $python $kit_lvs --layout=[file join $gds_dir case_a.gds] \
    --netlist=[file join $case_dir case_a.spice] --run_dir=[file join $scratch_root kit_lvs] --topcell=CASE_A] \
    "" judge_kit_lvs

# Sort the deck cases into one batch per supplies file, and name those that keep their own runs
#   Each batch places its cases in one library GDS and judges it in one run. A
#   case that reads the net counts of the whole log, or is alone on its
#   supplies file, runs alone.
set alone {}
set by_supplies {}
foreach {name gds top supplies expected categories requirements} $deck_cases {
    if {[dict exists $requirements log]} {
        dict set alone $name "reads the net counts of the whole run's log"
    } else {
        dict lappend by_supplies $supplies $name
    }
}
dict for {supplies names} $by_supplies {
    if {[llength $names] == 1} {
        dict set alone [lindex $names 0] "is the only case on the supplies file $supplies"
        dict unset by_supplies $supplies
    }
}

# Queue the batches, then every case that runs alone
dict for {supplies names} $by_supplies {
    set batch_cases {}
    set batch_judges {}
    set tops {}
    set batch_gds [file join $scratch_root batch_$supplies.gds]
    set log [report_stem $deck $batch_gds FLANK_LIBRARY].log
    foreach {name gds top case_supplies expected categories requirements} $deck_cases {
        if {$name ni $names} {
            continue
        }
        lappend batch_cases $name [file join $gds_dir $gds.gds] $top
        dict set batch_judges $name [list judge_deck $expected $categories $requirements [list $log $name]]
        dict set tops $name $top
    }
    set origins [build_batch device_class $python $batch_gds $batch_cases {}]
    queue_harness batch_$supplies $deck $batch_gds FLANK_LIBRARY $supplies \
        [list judge_batch test_device_class device_class $origins $tops $batch_judges]
}
foreach {name gds top supplies expected categories requirements} $deck_cases {
    if {![dict exists $alone $name]} {
        continue
    }
    puts "test_device_class: $name runs alone: it [dict get $alone $name]"
    set path [file join $gds_dir $gds.gds]
    queue_harness $name $deck $path $top $supplies \
        [list judge_deck $expected $categories $requirements [list [report_stem $deck $path $top].log]]
}
foreach {name case_deck gds top supplies pattern} $refusals {
    queue_harness $name $case_deck [file join $gds_dir $gds.gds] $top $supplies [list judge_refusal $pattern]
}
foreach {name clean patched cell expected pattern} $oxide_cases {
    set paths [lmap gds [list $clean $patched] {
        expr {[file pathtype $gds] eq "absolute" ? "$gds.gds" : [file join $gds_dir $gds.gds]}
    }]
    lappend runs $name [list $python $gate_oxide {*}$paths $cell] "" [list judge_exit $expected $pattern]
}

# Find the harness lines of no known form
proc unread_lines {output} {
    set forms {
        {^flank: running \S+ on \S+ \(\S+\)$}
        {^flank: \S+ took [0-9.]+ s$}
        {^flank: \S+ found (nothing|[0-9]+ markers) on \S+}
        {^flank: domain line: \S+ takes the range up to \S+, because \S}
        {^flank: \w+ in \S+ at \([-0-9.]+, [-0-9.]+\) \S}
    }
    set unread {}
    foreach line [split [string trim $output] "\n"] {
        set known 0
        foreach form $forms {
            if {[regexp $form $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            lappend unread $line
        }
    }
    return $unread
}

# Read the MOS lines of a deck's log; returns a list of {class spans}
#   log is the log's path and, for a batched run, the case whose lines are
#   read: those of MOS charged to the case or to a cell that it places. A line
#   that starts as a MOS line but does not parse is an error, never a skip.
proc log_spans {log} {
    lassign $log path case
    set found {}
    foreach line [split [read_text $path] "\n"] {
        if {![string match "device_class: * at (*): spans *" $line]} {
            continue
        }
        if {![regexp {^device_class: (\S+) \S+ in (\S+) at \([-0-9.]+, [-0-9.]+\): spans G-S ([-0-9.e]+), G-D ([-0-9.e]+), G-B ([-0-9.e]+) V$} \
                $line -> class cell gs gd gb]} {
            error "cannot read the log line '$line'"
        }
        if {$case ne "" && $cell ne $case && ![string match $case/* $cell]} {
            continue
        }
        lappend found [list $class [list $gs $gd $gb]]
    }
    return $found
}

# Judge a deck run
proc judge_deck {expected categories requirements log status output} {
    set problems [judge_markers $expected $categories $requirements $status $output]
    if {$status == 2} {
        return $problems
    }
    foreach line [unread_lines $output] {
        lappend problems "cannot read the output line '$line'"
    }
    set lines [split $output "\n"]
    foreach {kind value} $requirements {
        switch -- $kind {
            marker {}
            line {
                if {[lsearch -glob $lines $value] < 0} {
                    lappend problems "no output line matches '$value'"
                }
            }
            no_line {
                if {[lsearch -glob $lines $value] >= 0} {
                    lappend problems "an output line matches '$value'"
                }
            }
            log {
                if {[llength $log] > 1} {
                    error "a batched case cannot read the run's whole log"
                }
                if {[lsearch -glob [split [read_text [lindex $log 0]] "\n"] $value] < 0} {
                    lappend problems "no log line matches '$value'"
                }
            }
            spans {
                lassign $value class reference
                set lines_of_class [lsearch -all -inline -index 0 [log_spans $log] $class]
                if {[llength $lines_of_class] != 1} {
                    lappend problems "[llength $lines_of_class] $class lines in the log, expected 1"
                    continue
                }
                set spans [lindex $lines_of_class 0 1]
                foreach label {G-S G-D G-B} span_value $spans span_reference $reference {
                    if {abs($span_value - $span_reference) > 1e-6} {
                        lappend problems "$class spans $span_value V $label, expected $span_reference V"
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

# Judge a script's exit status and message
proc judge_exit {expected pattern status output} {
    set problems {}
    if {$status != $expected} {
        lappend problems "exit status $status, expected $expected"
    }
    if {[lsearch -glob [split $output "\n"] $pattern] < 0} {
        lappend problems "no output line matches '$pattern'"
    }
    return $problems
}

# Run every case, a few at a time
run_queued test_device_class device_class $runs $most_runs

# Remove the scratch folder and the harness's reports
finish_test test_device_class [dict keys $reports] $scratch_root $start
