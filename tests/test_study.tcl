# BUFBD study tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
require_env PDK_ROOT study
set python [require_env PYTHON_EXE study]
set cases [file join $root tests cases study]
set scratch [file join $root build tests study.[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root study standby.tcl]
source [file join $root study checks.tcl]
source [file join $root study report.tcl]

# Run a Tcl procedure that must fail with a message matching a pattern; returns the problems
proc refused {label script pattern} {
    set problems [uplevel 1 [list expect_error $label $script $pattern]]
    puts "test_study: $label: [expr {[llength $problems] == 0 ? "refused as expected" : [join $problems {; }]}]"
    return $problems
}

# Island well
#   Each drawn case has a known area and perimeter, worked out by hand from
#   its corners in tests/cases/study/draw_cases.py.
set gds_dir [file join $scratch gds]
draw_cases study $python $cases $gds_dir $scratch

proc island_case {name area perimeter} {
    global gds_dir
    set problems {}
    if {[catch {study::island_size [file join $gds_dir $name.gds] CELL} size]} {
        return [list "island_well.py failed: $size"]
    }
    lassign $size measured_area measured_perimeter
    puts "test_study: island $name: $measured_area um2, $measured_perimeter um"
    lappend problems {*}[within "area" $measured_area $area 1e-6]
    lappend problems {*}[within "perimeter" $measured_perimeter $perimeter 1e-6]
    return $problems
}
report_case study island/rectangle [island_case rectangle 6.0 10.0]
report_case study island/l_shape [island_case l_shape 7.0 12.0]
foreach {name pattern} {
    no_waiver "*no HeatRes*"
    waiver_off_well "*covers 0 NWell polygons*"
    two_islands "*covers 2 NWell polygons*"
} {
    report_case study island/$name [refused $name {study::island_size [file join $gds_dir $name.gds] CELL} $pattern]
}
report_case study island/missing_cell [refused missing_cell \
    {study::island_size [file join $gds_dir rectangle.gds] OTHER} "*holds no cell OTHER*"]
report_case study island/missing_file [refused missing_file \
    {study::island_size [file join $gds_dir none.gds] CELL} "*cannot read*"]
write_text [file join $scratch garbled.gds] "not a GDS stream\n"
report_case study island/garbled_file [refused garbled_file \
    {study::island_size [file join $scratch garbled.gds] CELL} "*cannot read*"]

# Island diode in a copy of the netlist
proc diode_case {} {
    global root scratch
    set out [file join $scratch BUFBD_X2_diode.spice]
    if {[catch {study::diode_netlist [file join $root build extracted BUFBD_X2.spice] BUFBD_X2 $out 12.5 15.5} message]} {
        return [list "diode_netlist failed: $message"]
    }
    set text [read_text $out]
    set problems {}
    if {![regexp -line {^xisland_well island_well VSS ddnwpsub ab=12.5p pb=15.5u$} $text]} {
        lappend problems "no diode line with the island's area and perimeter"
    }
    if {![regexp -line {^visland_well island island_well 0$} $text]} {
        lappend problems "no zero-volt source between the island and the diode"
    }
    if {![regexp {visland_well[^\n]*\n[^\n]*\n\.ends BUFBD_X2} $text]} {
        lappend problems "the diode does not close BUFBD_X2's subcircuit"
    }
    return $problems
}
report_case study diode/added [diode_case]
write_text [file join $scratch no_island.spice] ".subckt BUFBD_X2 A Y VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos w=1u l=0.6u\n.ends BUFBD_X2\n"
report_case study diode/no_island [refused no_island \
    {study::diode_netlist [file join $scratch no_island.spice] BUFBD_X2 [file join $scratch out.spice] 1 4} "*no net named island*"]
write_text [file join $scratch no_vss.spice] ".subckt BUFBD_X2 A Y VDD GND\nX0 Y A island GND sg13_hv_pmos w=1u l=0.5u\n.ends BUFBD_X2\n"
report_case study diode/no_vss [refused no_vss \
    {study::diode_netlist [file join $scratch no_vss.spice] BUFBD_X2 [file join $scratch out.spice] 1 4} "*no port VSS*"]

# Decks on switch buffers
#   Each stand-in buffer is an ideal switch pair of resistance R into C, so
#   its 50 % delay is R C ln 2, its settling to 1 % R C ln 100, its distance
#   from the rail after the 20.05 ns from its switching to the window's end
#   exp(-20.05 ns / R C), and its swing at a 50 % duty clock of period T is
#   VDD tanh(T / 4 R C). The supply then delivers exactly C x swing x VDD
#   each period.
set stubs [file join $cases stub_buffers.spice]
set tt [study::corner [file join $root signoff flank.toml] tt]
proc stub_run {name deck_name parameters names} {
    global root scratch stubs tt
    set body [study::deck_body [file join $root study $deck_name]]
    set deck [study::deck_text $name $tt [list $stubs] $body $parameters]
    return [study::run [file join $scratch $name] $deck $names]
}

proc edge_case {name resistances} {
    lassign $resistances bd b3 b2
    set parameters [list cload_pf 1 ron_bd ${bd}k ron_b3 ${b3}k ron_b2 ${b2}k leak_bd 1e15 leak_b3 1e15 leak_b2 1e15]
    set names {bufbd_rise_ns bufbd_fall_ns buf3_rise_ns buf2_fall_ns settle_share bufbd_rise_vs_buf3 bufbd_rise_vs_buf2
        bufbd_island_min_v bufbd_forward_v bufbd_high_gap_pct bufbd_low_pct}
    if {[catch {stub_run $name edges.sp $parameters $names} values]} {
        return [list "the run failed: $values"]
    }
    puts "test_study: $name: $values"
    set problems {}
    set ln2 [expr {log(2.0)}]
    set slowest [expr {max($bd, $b3, $b2)}]
    lappend problems {*}[within bufbd_rise_ns [dict get $values bufbd_rise_ns] [expr {$bd * $ln2}] 0.02]
    lappend problems {*}[within bufbd_fall_ns [dict get $values bufbd_fall_ns] [expr {$bd * $ln2}] 0.02]
    lappend problems {*}[within buf3_rise_ns [dict get $values buf3_rise_ns] [expr {$b3 * $ln2}] 0.02]
    lappend problems {*}[within buf2_fall_ns [dict get $values buf2_fall_ns] [expr {$b2 * $ln2}] 0.02]
    lappend problems {*}[within settle_share [dict get $values settle_share] [expr {$slowest * log(100.0) / 20.0}] 0.02]
    lappend problems {*}[within bufbd_rise_vs_buf3 [dict get $values bufbd_rise_vs_buf3] [expr {double($bd) / $b3}] 0.02]
    lappend problems {*}[within bufbd_rise_vs_buf2 [dict get $values bufbd_rise_vs_buf2] [expr {double($bd) / $b2}] 0.02]
    lappend problems {*}[within bufbd_island_min_v [dict get $values bufbd_island_min_v] 1.65 0.01]
    lappend problems {*}[within bufbd_forward_v [dict get $values bufbd_forward_v] 1.65 0.01]
    set gap [expr {100.0 * exp(-20.05 / $bd)}]
    foreach name {bufbd_high_gap_pct bufbd_low_pct} {
        if {abs([dict get $values $name] - $gap) > 0.02 * $gap + 1e-4} {
            lappend problems "$name is [dict get $values $name], expected $gap"
        }
    }
    return $problems
}
report_case study edges/buf2_slowest [edge_case edges_buf2_slowest {1 2 3}]
report_case study edges/bufbd_slowest [edge_case edges_bufbd_slowest {3 2 1}]

# Settled high level short of VDD, just inside and just past 1 %
#   A leak to VSS holds the level at ron / (ron + leak) below VDD. Past 1 %
#   the output never settles, so the settling measure, which settle_share
#   rests on, stops the run.
proc leak_parameters {gap_pct} {
    set leak [expr {1.0 / ($gap_pct / 100.0) - 1.0}]
    return [list cload_pf 1 ron_bd 1k ron_b3 1k ron_b2 1k leak_bd ${leak}k leak_b3 1e15 leak_b2 1e15]
}
proc level_case {name gap_pct} {
    if {[catch {stub_run $name edges.sp [leak_parameters $gap_pct] {bufbd_high_gap_pct settle_share}} values]} {
        return [list "the run failed: $values"]
    }
    puts "test_study: $name: $values"
    return [within bufbd_high_gap_pct [dict get $values bufbd_high_gap_pct] $gap_pct 0.01]
}
report_case study edges/high_gap_0.9 [level_case high_gap_0.9 0.9]
report_case study edges/high_gap_1.1 [refused high_gap_1.1 \
    {stub_run high_gap_1.1 edges.sp [leak_parameters 1.1] {bufbd_high_gap_pct settle_share}} "*bufbd_rise_settle_s*"]

proc clock_case {name resistances} {
    lassign $resistances bd b3 b2
    set parameters [list cload_pf 3 ron_bd ${bd}k ron_b3 ${b3}k ron_b2 ${b2}k leak_bd 1e15 leak_b3 1e15 leak_b2 1e15]
    set names {}
    foreach prefix {bufbd buf3 buf2} {
        lappend names ${prefix}_swing_v ${prefix}_power_mw ${prefix}_swing_change_pct
    }
    if {[catch {stub_run $name clock.sp $parameters $names} values]} {
        return [list "the run failed: $values"]
    }
    puts "test_study: $name: $values"
    set problems {}
    foreach prefix {bufbd buf3 buf2} resistance [list $bd $b3 $b2] {
        set swing [expr {3.3 * tanh(10.0 / (4.0 * $resistance * 3.0))}]
        lappend problems {*}[within ${prefix}_swing_v [dict get $values ${prefix}_swing_v] $swing 0.02]
        lappend problems {*}[within ${prefix}_power_mw [dict get $values ${prefix}_power_mw] [expr {3e-12 * $swing * 3.3 * 1e8 * 1e3}] 0.02]
    }
    if {[dict get $values bufbd_swing_change_pct] > 0.01} {
        lappend problems "bufbd_swing_change_pct is [dict get $values bufbd_swing_change_pct], expected a settled swing"
    }
    return $problems
}
report_case study clock/bufbd_fastest [clock_case clock_bufbd_fastest {1 2 3}]
report_case study clock/bufbd_slowest [clock_case clock_bufbd_slowest {3 2 1}]

# Decks that cannot run
write_text [file join $scratch two_buffers.spice] [string map {BUF_X2 BUF_X9} [read_text $stubs]]
proc missing_cell_case {} {
    global root scratch tt
    set body [study::deck_body [file join $root study edges.sp]]
    set deck [study::deck_text missing $tt [list [file join $scratch two_buffers.spice]] $body \
        {ron_bd 1k ron_b3 1k ron_b2 1k leak_bd 1e15 leak_b3 1e15 leak_b2 1e15}]
    return [refused missing_cell {study::run [file join $scratch missing_cell] $deck bufbd_rise_ns} "*ngspice*"]
}
report_case study deck/missing_cell [missing_cell_case]
report_case study deck/missing_deck [refused missing_deck {study::deck_body [file join $scratch none.sp]} "*no deck*"]

# Power against C x swing x VDD x f, just inside and just past 5 % either way
proc power_case {share} {
    set hand [expr {3e-12 * 1.5 * 3.3 * 1e8 * 1e3}]
    return [checks::power_agreement case [expr {$hand * (1.0 + $share)}] 1.5 3.3 3 1e8]
}
foreach share {0.049 -0.049} {
    set problems {}
    if {[catch {power_case $share} message]} {
        set problems [list "refused a power [expr {$share * 100}]% off: $message"]
    }
    report_case study power/inside_$share $problems
}
foreach share {0.051 -0.051 1.0 -0.5} {
    report_case study power/outside_$share [refused power_$share [list power_case $share] "*apart (limit 5%)*"]
}
report_case study power/negative_swing [refused negative_swing {checks::power_agreement case 1.5 -1.5 3.3 3 1e8} "*must both be positive*"]
report_case study power/zero_power [refused zero_power {checks::power_agreement case 0 1.5 3.3 3 1e8} "*must both be positive*"]

# Fitted A0 against the drain current over the load, just inside and just past 25 % either way
#   1.05 mA into 3 pF gives 0.35 V/ns.
proc slope_case {share} {
    return [checks::slope_agreement case [expr {0.35 * (1.0 + $share)}] 1.05e-3 3]
}
foreach share {0.249 -0.249} {
    set problems {}
    if {[catch {slope_case $share} message]} {
        set problems [list "refused an A0 [expr {$share * 100}]% off: $message"]
    }
    report_case study slope/inside_$share $problems
}
foreach share {0.251 -0.251 1.0 -0.5} {
    report_case study slope/outside_$share [refused slope_$share [list slope_case $share] "*apart (limit 25%)*"]
}
report_case study slope/negative_current [refused negative_current {checks::slope_agreement case 0.35 -1.05e-3 3} "*must both be positive*"]
report_case study slope/zero_slope [refused zero_slope {checks::slope_agreement case 0 1.05e-3 3} "*must both be positive*"]

# Summed drain currents against the current into Y, just inside and just past 2 % either way
foreach share {0.019 -0.019} {
    set problems {}
    if {[catch {checks::sum_agreement case [expr {1e-3 * (1.0 + $share)}] 1e-3} message]} {
        set problems [list "refused a sum [expr {$share * 100}]% off: $message"]
    }
    report_case study sum/inside_$share $problems
}
foreach share {0.021 -0.021} {
    report_case study sum/outside_$share [refused sum_$share \
        [list checks::sum_agreement case [expr {1e-3 * (1.0 + $share)}] 1e-3] "*flows into Y (limit 2%)*"]
}
report_case study sum/no_output [refused no_output {checks::sum_agreement case 1e-3 0.0} "*flows into Y*"]

# TP in the extracted netlist, and netlists with none or two
proc transmission_case {} {
    global root
    if {[catch {checks::transmission_pmos [file join $root build extracted BUFBD_X2.spice] Y} name]} {
        return [list "transmission_pmos failed: $name"]
    }
    puts "test_study: TP of BUFBD_X2 is $name"
    return {}
}
report_case study transmission/found [transmission_case]
write_text [file join $scratch no_tp.spice] ".subckt BUFBD_X2 A Y VDD VSS\nX0 Y inner VDD island sg13_hv_pmos w=1u l=0.5u\n.ends BUFBD_X2\n"
report_case study transmission/none [refused no_tp {checks::transmission_pmos [file join $scratch no_tp.spice] Y} "*holds 0 sg13_hv_pmos between island and Y*"]
write_text [file join $scratch two_tp.spice] ".subckt BUFBD_X2 A Y VDD VSS\nX0 island inner Y VDD sg13_hv_pmos w=1u l=0.5u\nX1 Y inner island VDD sg13_hv_pmos w=1u l=0.5u\n.ends BUFBD_X2\n"
report_case study transmission/two [refused two_tp {checks::transmission_pmos [file join $scratch two_tp.spice] Y} "*holds 2 sg13_hv_pmos between island and Y*"]

# Standby transients against DC, just inside and just past 1 % either way
foreach share {0.009 -0.009} {
    set problems {}
    if {[catch {standby::agreement case [expr {70e-12 * (1.0 + $share)}] 70e-12} message]} {
        set problems [list "refused a current [expr {$share * 100}]% off: $message"]
    }
    report_case study agreement/inside_$share $problems
}
foreach share {0.011 -0.011} {
    report_case study agreement/outside_$share [refused agreement_$share \
        [list standby::agreement case [expr {70e-12 * (1.0 + $share)}] 70e-12] "*disagrees with the operating point*"]
}
report_case study agreement/no_current [refused no_current {standby::agreement case 1e-12 0.0} "*not drawn from VDD*"]

# Standby bench on the extracted netlists at tt
#   The agreements are worked out here again from the printed currents.
proc run_standby {name args} {
    global root scratch
    set log [file join $scratch $name.log]
    set status [run_status [list [info nameofexecutable] [file join $root study standby.tcl] \
        -work [file join $scratch work_$name] {*}$args] $log $log.err]
    return [list $status [read_text $log] [string trim [read_text $log.err]]]
}

proc standby_case {} {
    global scratch
    lassign [run_standby standby -corner tt] status output message
    if {$status != 0} {
        return [list "exit status $status: $message"]
    }
    set problems {}
    foreach label {"decay run" "run from the DC island voltage"} {
        if {![regexp "check, $label: (\\S+) pA at its end against (\\S+) pA at DC" $output -> transient dc]} {
            lappend problems "printed no check line for the $label"
            continue
        }
        puts "test_study: standby: $label $transient pA, DC $dc pA"
        lappend problems {*}[within $label $transient $dc 0.01]
    }
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach prefix {bufbd buf3 buf2} {
        foreach state {low high} {
            set name ${prefix}_idd_${state}_pa
            if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]
                    || [dict get $figures $name] <= 0.0} {
                lappend problems "no positive figure $name"
            }
        }
    }
    foreach name {bufbd_junction_low_pa bufbd_island_low_v bufbd_diode_low_pa bufbd_island_nodiode_low_v bufbd_decay_us
            bufbd_island_peak_v} {
        if {![dict exists $figures $name]} {
            lappend problems "no figure $name"
        }
    }
    # Compare the island diode's leakage with the card's saturation currents
    #   The kit's ddnwpsub card gives IS and ISR per um2 of area and per um of
    #   edge. At tt the island's reverse current is close to their sum, and
    #   ngspice's default gmin alone would add 11 pA across its junctions.
    if {[dict exists $figures bufbd_diode_low_pa]} {
        set card [expr {(4.052e-18 + 86e-18) * 12.5664 + (4.052e-18 + 17.26e-18 + 10e-18) * 15.7}]
        set diode [expr {[dict get $figures bufbd_diode_low_pa] * 1e-12}]
        puts [format "test_study: standby: island diode %.4g fA, card's saturation currents %.4g fA" \
            [expr {$diode * 1e15}] [expr {$card * 1e15}]]
        if {$diode < $card / 1.5 || $diode > $card * 1.5} {
            lappend problems [format "the island diode carries %.4g fA at tt, not within 1.5 times the card's %.4g fA" \
                [expr {$diode * 1e15}] [expr {$card * 1e15}]]
        }
    }

    # Run the decay again with a tenth of the step and the gear method
    set work [file join $scratch work_standby]
    if {[dict exists $figures bufbd_island_low_v] && [file readable [file join $work header.spice]]} {
        lassign [standby::transient_deck [file join $work header.spice] [file join $work cells BUFBD_X2_diode.spice] \
            3.3 1 [dict get $figures bufbd_island_low_v] $standby::decay_stop [expr {$standby::decay_step / 10.0}]] deck names
        set deck [string map [list $standby::settings "$standby::settings method=gear"] $deck]
        set folder [file join $scratch decay_again]
        if {[catch {standby::run $folder $deck $names} again]} {
            lappend problems "the second decay run failed: $again"
        } else {
            set decay [expr {([dict get $again decay_s] - 1e-9) * 1e6}]
            puts [format "test_study: standby: decay %.5g us and peak %.5g V, again %.5g us and %.5g V" \
                [dict get $figures bufbd_decay_us] [dict get $figures bufbd_island_peak_v] $decay [dict get $again peak_island]]
            lappend problems {*}[within "decay again" $decay [dict get $figures bufbd_decay_us] 0.05]
            lappend problems {*}[within "peak again" [dict get $again peak_island] [dict get $figures bufbd_island_peak_v] 0.01]
        }
    } else {
        lappend problems "no island voltage or header for the second decay run"
    }
    if {[dict exists $figures bufbd_island_low_v] && [dict exists $figures bufbd_island_nodiode_low_v]
            && [dict get $figures bufbd_island_low_v] > [dict get $figures bufbd_island_nodiode_low_v]} {
        lappend problems "the island diode raised the island, where its leakage to VSS can only lower it"
    }
    return $problems
}
report_case study standby/tt [standby_case]

# Standby inputs that must stop the bench
proc standby_refusal {name pattern args} {
    lassign [run_standby $name {*}$args] status output message
    puts "test_study: standby $name: exit status $status, $message"
    return [expect_refusal $status $message $pattern]
}
set netlists [study::netlists]
write_text [file join $scratch two_cells.spice] "[read_text [lindex $netlists 0]]\n[read_text [lindex $netlists 1]]\n"
set garbled [string map {"l=0.5u" "l="} "[read_text [lindex $netlists 0]]\n[read_text [lindex $netlists 1]]\n[read_text [lindex $netlists 2]]\n"]
write_text [file join $scratch garbled_cells.spice] $garbled
write_text [file join $scratch outside.spice] "R1 a b 1k\n[read_text [lindex $netlists 0]]"
report_case study standby/no_corner [standby_refusal no_corner "*no -corner*"]
report_case study standby/unknown_corner [standby_refusal unknown_corner "*names no corner nokit*" -corner nokit]
report_case study standby/missing_netlist [standby_refusal missing_netlist "*no netlist*" \
    -corner tt -netlist [file join $scratch none.spice]]
report_case study standby/missing_buffer [standby_refusal missing_buffer "*holds no subcircuit BUF_X2*" \
    -corner tt -netlist [file join $scratch two_cells.spice]]
report_case study standby/garbled_line [standby_refusal garbled_line "*cannot read parameter 'l='*" \
    -corner tt -netlist [file join $scratch garbled_cells.spice]]
report_case study standby/line_outside [standby_refusal line_outside "*lies outside every subcircuit*" \
    -corner tt -netlist [file join $scratch outside.spice]]
report_case study standby/missing_header [standby_refusal missing_header "*no model header*" \
    -corner tt -header [file join $scratch none.spice] -vdd 3.3]
report_case study standby/no_waiver [standby_refusal no_waiver "*no HeatRes*" \
    -corner tt -gds [file join $gds_dir bufbd_no_waiver.gds]]

# Tables from signoff's values.csv
#   values.csv is the spec table of one signoff run of the study benches,
#   kept so that the tables can be written before signoff runs.
set values_csv [file join $cases values.csv]
proc tables_case {} {
    global root values_csv scratch
    set out [file join $scratch study_values.rst]
    if {[catch {report::main [list -values $values_csv -out $out]} message]} {
        return [list "report.tcl failed: $message"]
    }
    set text [read_text $out]
    set values [report::read_values $values_csv]
    set problems {}

    # Find BUFBD_X2's rise at tt, 3.3 V and 5 pF and the standby currents at ss with A low
    set rise [report::shown [report::value $values bufbd_rise "tt cload_pf=5"]]
    set standby {}
    foreach row {bufbd_standby_low bufbd_standby_nodiode_low buf3_standby_low buf2_standby_low} {
        lappend standby [report::shown [report::value $values $row ss]]
    }
    foreach {what pattern} [list \
        "BUFBD_X2's rise at tt, 3.3 V, 5 pF" "\\* - tt\n     - 3.3\n     - 5\n     - [string map {. \\.} $rise]\n" \
        "the standby currents at ss with A low" "\\* - ss\n     - low\n     - [join [string map {. \\.} $standby] "\n     - "]\n" \
        "the generator line" {^\.\. Generated by study/report.tcl}] {
        if {![regexp $pattern $text]} {
            lappend problems "no table row with $what"
        }
    }
    return $problems
}
report_case study report/tables [tables_case]

# Keep only the study's corners, and refuse a configuration that lacks one
set config_corners [list [dict create name tt vdd 3.3] [dict create name ff vdd 3.6] [dict create name ss vdd 3.0]]
set problems {}
set kept [lmap corner [report::study_corners $config_corners] {dict get $corner name}]
if {$kept ne {tt ss}} {
    lappend problems "kept the corners {$kept}, expected {tt ss}"
}
lappend problems {*}[refused no_ss_corner {report::study_corners [lrange $config_corners 0 1]} \
    "*has no corner ss, at which the study rows run*"]
report_case study report/study_corners $problems
proc broken_values {name text pattern} {
    global scratch
    set path [file join $scratch $name.csv]
    write_text $path $text
    return [refused $name [list report::main [list -values $path -out [file join $scratch $name.rst]]] $pattern]
}
set good [read_text $values_csv]
report_case study report/missing_file [refused missing_values \
    {report::main [list -values [file join $scratch none.csv] -out [file join $scratch none.rst]]} "*no *none.csv*"]
report_case study report/wrong_header [broken_values wrong_header "row,value\n" "*is not signoff's header*"]
report_case study report/garbled_line [broken_values garbled_line "$good\nbufbd_rise,tt,1.0\n" "*cannot read*"]
report_case study report/not_a_number [broken_values not_a_number \
    [string map {"bufbd_rise,tt cload_pf=1,1.82051" "bufbd_rise,tt cload_pf=1,nan"} $good] "*is 'nan', not a finite number*"]
report_case study report/schematic [broken_values schematic \
    [string map {"1.82051,ns,layout" "1.82051,ns,schematic"} $good] "*simulated on the schematic*"]
report_case study report/missing_row [broken_values missing_row \
    [regsub -all -line {^buf2_power_100mhz,.*$} $good ""] "*holds no buf2_power_100mhz at tt cload_pf=3*"]

file delete -force $scratch
