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
foreach {window line} [list 10.0 "tran 0.02n 10n 0 0.02n" 0.5 "tran 0.001n 0.5n 0 0.001n"] {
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

# Side-state log: made-up delays of AOI21's B arc at the side-state point
#   Each of B's side states gets one delay (ps) for Y falling and 50 ps more
#   for Y rising, so a swapped edge shows.
proc side_state_log {delays {slews {0.1 0.4 1.2}} {loads {0.001 0.01 0.03 0.08 0.2}} {point {0.4 0.03}}} {
    set inputs {A1 A2 B}
    set expression [characterize::expression "!((A1 & A2) | B)" $inputs]
    set arcs [characterize::arcs $inputs Y $expression]
    set key {AOI21_X1 tt}
    set cell [dict create name AOI21_X1 inputs $inputs loads $loads expression [dict create Y $expression]]
    set characterize::plan [dict create $key [dict create cell $cell \
        corner [dict create name tt vdd 3.3] slews $slews loads $loads arcs $arcs]]
    set characterize::results [dict create]
    set states [dict get [lsearch -inline -exact -index 3 $arcs B] states]
    foreach state $states delay $delays {
        foreach edge {rise fall} extra {0.0 50.0} {
            dict set characterize::results $key transient [list Y B $state $edge] $point \
                [dict create delay [expr {($delay + $extra) * 1e-12}] slew 1e-10 energy 0.0 charge 0.0 window 1e-9]
        }
    }
    return [characterize::side_state_lines $key]
}

# Compare the side-state log of some delays with the expected lines
proc side_state_expect {delays rise_texts fall_texts slowest} {
    set expected [list \
        "AOI21_X1 at tt: Y rise from B fall at 0.4 ns, 0.03 pF: $rise_texts; slowest $slowest" \
        "AOI21_X1 at tt: Y fall from B rise at 0.4 ns, 0.03 pF: $fall_texts; slowest $slowest"]
    if {[catch {side_state_log $delays} lines]} {
        return [list "delays $delays failed: $lines"]
    }
    puts "test_characterize: side-state log of $delays ps:\n  [join $lines "\n  "]"
    set problems {}
    if {[llength $lines] != 2} {
        lappend problems "delays $delays gave [llength $lines] lines, expected 2 for B alone"
    }
    foreach line $lines wanted $expected {
        if {$line ne $wanted} {
            lappend problems "delays $delays gave '$line', expected '$wanted'"
        }
    }
    return $problems
}

# Side-state log with the slowest state last and first
report_case characterize side_state_log/slowest_last [side_state_expect {251.3 260.1 262.0} \
    "!A1 & !A2 301.3 ps, !A1 & A2 310.1 ps, A1 & !A2 312.0 ps" \
    "!A1 & !A2 251.3 ps, !A1 & A2 260.1 ps, A1 & !A2 262.0 ps" "A1 & !A2"]
report_case characterize side_state_log/slowest_first [side_state_expect {262.0 260.1 251.3} \
    "!A1 & !A2 312.0 ps, !A1 & A2 310.1 ps, A1 & !A2 301.3 ps" \
    "!A1 & !A2 262.0 ps, !A1 & A2 260.1 ps, A1 & !A2 251.3 ps" "!A1 & !A2"]

# Side-state log of two states 0.11 ps apart, just over its 0.1 ps resolution, in both orders
set problems [side_state_expect {251.30 251.41 200.0} \
    "!A1 & !A2 301.3 ps, !A1 & A2 301.4 ps, A1 & !A2 250.0 ps" \
    "!A1 & !A2 251.3 ps, !A1 & A2 251.4 ps, A1 & !A2 200.0 ps" "!A1 & A2"]
lappend problems {*}[side_state_expect {251.41 251.30 200.0} \
    "!A1 & !A2 301.4 ps, !A1 & A2 301.3 ps, A1 & !A2 250.0 ps" \
    "!A1 & !A2 251.4 ps, !A1 & A2 251.3 ps, A1 & !A2 200.0 ps" "!A1 & !A2"]
report_case characterize side_state_log/resolution $problems

# Side-state log of a cell with one side state per arc: no line
set inputs {A B}
set expression [characterize::expression "!(A & B)" $inputs]
set key {NAND2_X1 tt}
set characterize::plan [dict create $key [dict create \
    cell [dict create name NAND2_X1 inputs $inputs loads {0.001 0.01 0.03 0.08 0.2} expression [dict create Y $expression]] \
    corner [dict create name tt vdd 3.3] slews {0.1 0.4 1.2} loads {0.001 0.01 0.03 0.08 0.2} \
    arcs [characterize::arcs $inputs Y $expression]]]
set characterize::results [dict create]
set lines [characterize::side_state_lines $key]
report_case characterize side_state_log/one_state [expr {[llength $lines] == 0 ? {} : [list "NAND2_X1 gave '$lines'"]}]

# Side-state log of a non-unate arc: each state named with its input edge, the slower in both orders
set inputs {A B}
set expression [characterize::expression "A ^ B" $inputs]
set key {XOR2_X1 tt}
set arcs [characterize::arcs $inputs Y $expression]
set characterize::plan [dict create $key [dict create \
    cell [dict create name XOR2_X1 inputs $inputs loads {0.001 0.03 0.2} expression [dict create Y $expression]] \
    corner [dict create name tt vdd 3.3] slews {0.4} loads {0.001 0.03 0.2} arcs $arcs]]
set problems {}
foreach {when_low when_high slower} {100.0 120.0 "A fall when B" 120.0 100.0 "A rise when !B"} {
    set characterize::results [dict create]
    foreach input {A B} side {B A} {
        foreach level {0 1} delay [list $when_low $when_high] {
            foreach edge {rise fall} {
                dict set characterize::results $key transient [list Y $input [list $side $level] $edge] {0.4 0.03} \
                    [dict create delay [expr {$delay * 1e-12}] slew 1e-10 energy 0.0 charge 0.0 window 1e-9]
            }
        }
    }
    set lines [characterize::side_state_lines $key]
    set wanted "XOR2_X1 at tt: Y rise from A at 0.4 ns, 0.03 pF: A rise when !B [format %.1f $when_low] ps,\
        A fall when B [format %.1f $when_high] ps; slowest $slower"
    if {[llength $lines] != 4 || [lindex $lines 0] ne $wanted} {
        lappend problems "gave '[lindex $lines 0]' of [llength $lines] lines, expected '$wanted' of 4"
    }
}
report_case characterize side_state_log/non_unate $problems

# Side-state log without its point: no middle load, no such slew, no result there
set delays {251.3 260.1 262.0}
report_case characterize side_state_log/even_loads [expect_error "four loads" \
    {side_state_log $delays {0.1 0.4 1.2} {0.001 0.01 0.08 0.2} {0.4 0.01}} "*no middle entry*"]
report_case characterize side_state_log/no_slew [expect_error "slews without 0.4 ns" \
    {side_state_log $delays {0.1 0.3 1.2} {0.001 0.01 0.03 0.08 0.2} {0.3 0.03}} "*no slew of 0.4 ns*"]
report_case characterize side_state_log/no_result [expect_error "results at 0.01 pF only" \
    {side_state_log $delays {0.1 0.4 1.2} {0.001 0.01 0.03 0.08 0.2} {0.4 0.01}} \
    "*no transient of Y from B * at 0.4 ns, 0.03 pF*"]

# Cell table: tie cells without loads are read
set tables [file join $cases tables]
set problems {}
if {[catch {characterize::read_cells [file join $tables tie.tcl]} cells]} {
    lappend problems "tie.tcl was refused: $cells"
} else {
    set found {}
    foreach cell $cells {
        lappend found [dict get $cell name] [dict get $cell function Y] [dict get $cell loads]
    }
    if {$found ne {TIEHI 1 {} TIELO 0 {}}} {
        lappend problems "read '$found', expected TIEHI 1 {} TIELO 0 {}"
    }
}
report_case characterize table/tie_without_loads $problems

# Cell table: a tie cell with loads, a cell with inputs and no or four loads, and a garbled tie function are refused
foreach {name file pattern} {
    tie_with_loads tie_loads.tcl "*tie_loads.tcl:2: tie cell TIEHI has no arc, so it takes no -loads"
    inputs_without_loads no_loads.tcl "*no_loads.tcl:2: logic cell NAND2_X1 needs -loads with an odd count*"
    even_loads even_loads.tcl "*even_loads.tcl:2: logic cell AOI21_X1 needs -loads with an odd count*"
    tie_garbled tie_garbled.tcl "*tie_garbled.tcl:2: tie cell TIEHI: function '1 &' of Y names no input and is neither 0 nor 1"
} {
    report_case characterize table/$name \
        [expect_error $file [list characterize::read_cells [file join $tables $file]] $pattern]
}

# Tie functions: only 0 and 1 are taken
set problems {}
foreach function {"" "2" "10" "!" "1 | 0"} {
    lappend problems {*}[expect_error "function '$function'" \
        [list characterize::check_logic [dict create name TIEHI kind logic function [list Y $function] loads {}]] \
        "*neither 0 nor 1"]
}
foreach function {"0" "1"} {
    if {[catch {characterize::check_logic [dict create name TIEHI kind logic function [list Y $function] loads {}]} message]} {
        lappend problems "function '$function' was refused: $message"
    }
}
report_case characterize table/tie_functions $problems

# Leakage deck of a tie cell: one operating point and no input source
set job [dict create kind leakage states {{}} corner [dict create name tt process tt vdd 3.3 temp 25.0] \
    cell [dict create name TIEHI netlist [file join $cases tie TIEHI.spice] ports {Y VDD VSS} inputs {}]]
set deck [characterize::leakage_deck $job]
set problems {}
if {[regexp -all -line {^op$} $deck] != 1} {
    lappend problems "the deck holds [regexp -all -line {^op$} $deck] operating points, expected 1"
}
foreach line [split $deck "\n"] {
    if {[regexp {^(v\S+|alter) } $line -> word] && $word ni {vvdd vvss}} {
        lappend problems "the deck holds an input source: '$line'"
    }
}
report_case characterize tie/leakage_deck $problems

# Liberty group of a tie cell from a made-up leakage
#   It holds the area, the function and one leakage group with no when, and
#   no table; a library of tie cells alone holds no template.
set corner [dict create name tt process tt vdd 3.3 temp 25.0]
set keys {}
set characterize::plan [dict create]
set characterize::results [dict create]
foreach name {TIEHI TIELO} function {1 0} leakage {2.5e-18 -1.5e-18} {
    set key [list $name tt]
    lappend keys $key
    set cell [dict create name $name kind logic function [list Y $function] loads {} area 12.9024 \
        inputs {} expression [list Y $function]]
    dict set characterize::plan $key [dict create cell $cell corner $corner \
        slews $characterize::slews loads {} arcs {}]
    dict set characterize::results $key leakage {} $leakage
}
set text [characterize::library_text $corner $keys]
write_text [file join $scratch tie_group.lib] $text
set problems {}
if {[catch {liberty::read [file join $scratch tie_group.lib]} library]} {
    lappend problems "cannot read the written Liberty: $library"
} else {
    foreach type {lu_table_template power_lut_template} {
        if {[llength [liberty::groups $library $type]] > 0} {
            lappend problems "the library holds a $type"
        }
    }
    foreach name {TIEHI TIELO} function {1 0} value {2.5e-06 -1.5e-06} {
        set cell [liberty::group $library cell $name]
        if {[liberty::attr $cell area ""] != 12.9024} {
            lappend problems "$name has area '[liberty::attr $cell area ""]', expected 12.9024"
        }
        if {[liberty::attr $cell cell_leakage_power ""] != $value} {
            lappend problems "$name has cell_leakage_power '[liberty::attr $cell cell_leakage_power ""]', expected $value"
        }
        set groups [liberty::groups $cell leakage_power]
        if {[llength $groups] != 1} {
            lappend problems "$name has [llength $groups] leakage_power groups, expected 1"
        } else {
            set group [lindex $groups 0]
            if {[liberty::attr $group value ""] != $value} {
                lappend problems "$name leakage_power value is '[liberty::attr $group value ""]', expected $value"
            }
            if {[liberty::attr $group when NONE] ne "NONE"} {
                lappend problems "$name leakage_power has a when"
            }
        }
        set pins [liberty::groups $cell pin]
        if {[llength $pins] != 1 || [dict get [lindex $pins 0] name] ne "Y"} {
            lappend problems "$name has pins '[lmap pin $pins {dict get $pin name}]', expected Y alone"
            continue
        }
        set pin [lindex $pins 0]
        foreach {attribute wanted} [list direction output function $function max_capacitance NONE] {
            if {[liberty::attr $pin $attribute NONE] ne $wanted} {
                lappend problems "$name pin Y has $attribute '[liberty::attr $pin $attribute NONE]', expected '$wanted'"
            }
        }
        if {[llength [dict get $pin groups]] > 0} {
            lappend problems "$name pin Y holds [lmap group [dict get $pin groups] {dict get $group type}]"
        }
    }
    if {[string first when $text] >= 0} {
        lappend problems "the text holds a when"
    }
}
report_case characterize tie/liberty_group $problems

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
report_case characterize input/steps_below_100 \
    [refused_case steps_below_100 "*-steps must be a whole number of 100 or more*" [list -steps 99]]
report_case characterize input/steps_garbled \
    [refused_case steps_garbled "*-steps must be a whole number of 100 or more*" [list -steps 500.5]]

# Refused inputs: a tie cell with an input port, and a side-state slew that no table holds
report_case characterize input/tie_input [refused_case tie_input "*input A of TIEHI moves no output*" \
    [list -cells [file join $cases tables tie.tcl] -only TIEHI -netlists [file join $cases tie_input] \
        -lef [file join $cases tie]]]
set slews $characterize::slews
set characterize::slews {0.02 0.1 1.2 3.0}
report_case characterize input/side_state_slew [expect_error "slews without 0.4 ns" \
    {characterize::main [list -cells [file join $cases tables tie.tcl] -netlists [file join $cases tie] \
        -lef [file join $cases tie] -out [file join $scratch out_side_state_slew] \
        -work [file join $scratch work_side_state_slew] -jobs 1]} \
    "*side-state slew 0.4 ns is none of the table slews*"]
set characterize::slews $slews

# Characterise the hand netlists of TIEHI and TIELO at every corner
set tie_out [file join $scratch tie_lib]
set log [file join $scratch tie_run.log]
puts "test_characterize: characterising TIEHI and TIELO"
flush stdout
set status [run_status [list [info nameofexecutable] [file join $root scripts characterize.tcl] \
    -cells [file join $cases tables tie.tcl] -netlists [file join $cases tie] -lef [file join $cases tie] \
    -out $tie_out -work [file join $scratch work_tie] -jobs 1] $log $log.err]
set tie_libraries [lsort [glob -nocomplain -directory $tie_out *.lib]]
set corner_count [llength [characterize::read_corners [file join $root signoff flank.toml]]]
puts "test_characterize: exit status $status, [llength $tie_libraries] Liberty files"
set problems {}
if {$status != 0} {
    lappend problems "exit status $status: [string trim [read_text $log.err]]"
} elseif {[llength $tie_libraries] != $corner_count} {
    lappend problems "wrote [llength $tie_libraries] Liberty files, expected $corner_count, one for each corner"
}
foreach path $tie_libraries {
    if {[catch {liberty::read $path} library]} {
        lappend problems "cannot read [file tail $path]: $library"
        continue
    }
    foreach name {TIEHI TIELO} function {1 0} {
        set cell [liberty::group $library cell $name]
        set groups [liberty::groups $cell leakage_power]
        set total [liberty::attr $cell cell_leakage_power ""]
        if {[llength $groups] != 1 || ![string is double -strict $total] \
                || [liberty::attr [lindex $groups 0] value ""] != $total \
                || [liberty::attr [lindex $groups 0] when NONE] ne "NONE"} {
            lappend problems "[file tail $path]: $name has no single leakage_power without when that equals cell_leakage_power"
        }
        if {[liberty::attr [liberty::group $cell pin Y] function ""] ne $function} {
            lappend problems "[file tail $path]: $name Y has no function $function"
        }
    }
}
report_case characterize tie/run $problems

# Read the tie Liberty files with OpenSTA, or OpenROAD where sta is missing
set problems {}
set sta [lindex [concat [auto_execok sta] [auto_execok openroad]] 0]
if {[llength $tie_libraries] == 0} {
    lappend problems "no Liberty to read"
} elseif {$sta eq ""} {
    lappend problems "neither sta nor openroad is on PATH"
} else {
    set script [file join $scratch tie_sta.tcl]
    set text ""
    foreach path $tie_libraries {
        append text "read_liberty $path\n"
    }
    append text "foreach cell \[get_lib_cells */*\] {\n"
    append text "  foreach pin \[get_lib_pins -of_objects \$cell\] {\n"
    append text "    puts \"pin \[get_name \$cell\] \[get_name \$pin\] \[get_property \$pin direction\]\"\n  }\n}\nexit\n"
    write_text $script $text
    set log [file join $scratch tie_sta.log]
    set status [run_status [list $sta -no_init -no_splash -exit $script] $log $log.err]
    set output [read_text $log][read_text $log.err]
    puts "test_characterize: [file tail $sta] exit status $status"
    if {$status != 0} {
        lappend problems "[file tail $sta] exit status $status"
    }
    foreach line [split $output "\n"] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend problems "[file tail $sta] said '$line'"
        }
    }
    set pins [lsort [lsearch -all -inline -glob [split $output "\n"] "pin *"]]
    set wanted [concat [lrepeat $corner_count {pin TIEHI Y output}] [lrepeat $corner_count {pin TIELO Y output}]]
    if {$pins ne $wanted} {
        lappend problems "[file tail $sta] listed '$pins', expected '$wanted'"
    }
}
report_case characterize tie/sta $problems

# Read the tie Liberty files with yosys
set problems {}
if {[llength $tie_libraries] == 0} {
    lappend problems "no Liberty to read"
} elseif {[auto_execok yosys] eq ""} {
    lappend problems "yosys is not on PATH"
}
foreach path $tie_libraries {
    if {[auto_execok yosys] eq ""} {
        break
    }
    set log [file join $scratch tie_yosys.[file rootname [file tail $path]].log]
    set status [run_status [list yosys -p "read_liberty -lib $path"] $log $log.err]
    set output [read_text $log][read_text $log.err]
    puts "test_characterize: yosys on [file tail $path]: exit status $status"
    if {$status != 0} {
        lappend problems "yosys exit status $status on [file tail $path]"
    }
    foreach line [split $output "\n"] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend problems "yosys said '$line' on [file tail $path]"
        }
    }
    if {[string first "Imported 2 cell types from liberty file." $output] < 0} {
        lappend problems "yosys did not import both cells of [file tail $path]"
    }
}
report_case characterize tie/yosys $problems

# Write the tie cells' Verilog models from the typical Liberty and compile them
set problems {}
set typical [lsearch -inline -glob $tie_libraries *_tt_*]
if {$typical eq ""} {
    lappend problems "no typical Liberty"
} else {
    set models [file join $scratch tie_verilog]
    set log [file join $scratch tie_verilog.log]
    set status [run_status [list [info nameofexecutable] [file join $root scripts verilog.tcl] $typical $models] \
        $log $log.err]
    puts "test_characterize: verilog.tcl exit status $status"
    if {$status != 0} {
        lappend problems "verilog.tcl exit status $status: [string trim [read_text $log.err]]"
    }
    foreach name {TIEHI TIELO} value {1'b1 1'b0} {
        set path [file join $models $name.v]
        if {![file exists $path]} {
            lappend problems "no $name.v"
            continue
        }
        set text [read_text $path]
        if {[string first "  assign Y = $value;\n" $text] < 0} {
            lappend problems "$name.v does not assign Y = $value"
        }
        if {[string first specify $text] >= 0} {
            lappend problems "$name.v holds a specify block"
        }
        set status [run_status [list iverilog -g2012 -gspecify -o /dev/null $path] $log.$name $log.$name.err]
        puts "test_characterize: iverilog $name.v: exit status $status"
        if {$status != 0} {
            lappend problems "$name.v does not compile: [string trim [read_text $log.$name.err]]"
        }
    }
}
report_case characterize tie/verilog $problems

# Bound the committed leakage of the tie cells by hand
#   In a tie cell's one state no device has the supply across its channel, so
#   the hand figure is zero, and the operating point resolves no more than its
#   abstol of 1 fA times VDD. A path from VDD to VSS through a wrongly wired
#   tie shows as microwatts.
set problems {}
foreach {name vdd} {flank_hv_tt_3p30V_25C 3.3 flank_hv_ss_3p00V_125C 3.0} {
    set path [file join $root lib $name.lib]
    if {[catch {liberty::read $path} library]} {
        lappend problems "cannot read $path: $library"
        continue
    }
    set bound [expr {1e-15 * $vdd * 1e12}]
    foreach cell {TIEHI TIELO} {
        if {[catch {liberty::group $library cell $cell} group]} {
            lappend problems "$name has no $cell"
            continue
        }
        set leakage [liberty::attr $group cell_leakage_power {}]
        puts "test_characterize: $cell at $name: leakage $leakage pW, bound $bound pW"
        if {![string is double -strict $leakage] || abs($leakage) > $bound} {
            lappend problems "$cell at $name leaks '$leakage' pW, more than the $bound pW that the operating point resolves"
        }
    }
}
report_case characterize tie/leakage_bound $problems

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

# Compare AOI21_X1's B arc with a hand bench of its two slowest side states
#   With B moving, A1 and A2 keep the AND low in three states. The bench runs
#   the two slowest ones (!A1 & A2, then A1 & !A2) at slew 0.4 ns and 30 fF.
#   The Liberty must give the slower state's delay on each edge, and the two
#   states must lie further apart than the tolerance, so that the faster state
#   taken by mistake fails.
set problems {}
set netlist [file join $root build extracted AOI21_X1.spice]
set tolerance 0.015
if {![file exists $netlist]} {
    lappend problems "no $netlist; run make first"
} elseif {[catch {liberty::read $library_path} library]} {
    lappend problems "cannot read $library_path: $library"
} else {
    set bench_delays [dict create]
    foreach {state a1 a2} {{!A1 & A2} 0 3.3 {A1 & !A2} 3.3 0} {
        set folder [file join $scratch aoi21_[expr {$a1 > 0 ? "a1" : "a2"}]]
        file mkdir $folder
        file copy [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        set bench [string map [list @MODELS@ [file join $pdk_root ihp-sg13g2 libs.tech ngspice models] \
            @NETLIST@ $netlist @A1@ $a1 @A2@ $a2] [read_text [file join $cases aoi21_b_states.sp]]]
        write_text [file join $folder check.sp] $bench
        set log [file join $folder check.log]
        set status [run_status [list sh -c "cd '$folder' && exec ngspice -b check.sp"] $log $log.err]
        set text [read_text $log]
        foreach {name edge} {fall_delay_ps cell_fall rise_delay_ps cell_rise} {
            if {[regexp "\n$name = (\\S+)" $text -> value] && [string is double -strict $value]} {
                dict set bench_delays $edge $state $value
            }
        }
        puts "test_characterize: AOI21_X1 bench when $state: status $status"
        if {$status != 0} {
            lappend problems "the bench when $state failed (status $status), see $log"
        }
    }
    set cell [liberty::group $library cell AOI21_X1]
    set timing {}
    foreach group [liberty::groups [liberty::group $cell pin Y] timing] {
        if {[liberty::attr $group related_pin] eq "B"} {
            lappend timing $group
        }
    }
    if {[llength $timing] != 1} {
        lappend problems "AOI21_X1 has [llength $timing] timing groups from B, expected 1"
    }
    foreach edge {cell_rise cell_fall} {
        if {[llength $timing] != 1 || ![dict exists $bench_delays $edge] || [dict size [dict get $bench_delays $edge]] != 2} {
            lappend problems "no $edge to compare"
            continue
        }
        set table [liberty::table [lindex [liberty::groups [lindex $timing 0] $edge] 0]]
        set row [lsearch -real [dict get $table index_1] 0.4]
        set column [lsearch -real [dict get $table index_2] 0.03]
        if {$row < 0 || $column < 0} {
            lappend problems "$edge has no point at 0.4 ns, 0.03 pF"
            continue
        }
        set value [expr {[lindex [dict get $table values] $row $column] * 1000.0}]
        set delays [dict values [dict get $bench_delays $edge]]
        set slow [tcl::mathfunc::max {*}$delays]
        set fast [tcl::mathfunc::min {*}$delays]
        puts [format "test_characterize: AOI21_X1 %s from B: Liberty %.1f ps, bench %s" $edge $value [dict get $bench_delays $edge]]
        lappend problems {*}[within "$edge from B at 0.4 ns, 30 fF (ps)" $value $slow $tolerance]
        if {$slow - $fast < 2.0 * $tolerance * $slow} {
            lappend problems "the two states lie too close ($fast, $slow ps) for the faster one to show"
        }
    }
}
report_case characterize second_simulation/aoi21_b_states $problems

file delete -force $scratch
