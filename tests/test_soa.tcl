# Safe operating area tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
require_env PDK_ROOT soa
set cases [file join $root tests cases study soa]
set scratch [file join $root build tests soa.[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root study soa.tcl]

# Run a Tcl procedure that must fail with a message matching a pattern; returns the problems
proc refused {label script pattern} {
    set problems [uplevel 1 [list expect_error $label $script $pattern]]
    puts "test_soa: $label: [expr {[llength $problems] == 0 ? "refused as expected" : [join $problems {; }]}]"
    return $problems
}

# Compare a figure with an exact one
proc equal {label value expected} {
    if {$value != $expected} {
        return [list "$label is $value, expected $expected"]
    }
    return {}
}

# Limits
#   The fixture gives each model limits of its own, so a limit read from the
#   wrong card shows.
set fixture_limits [file join $cases limits.lib]
proc limits_case {} {
    global fixture_limits
    if {[catch {soa::read_limits $fixture_limits} limits]} {
        return [list "read_limits failed: $limits"]
    }
    puts "test_soa: limits of the fixture: $limits"
    set problems {}
    foreach {model kind value} {nmos Vgs 3.1 nmos Vgd 3.2 nmos Vgb 3.3 nmos Vds 3.4 nmos Vdb 1.5 nmos Vsb 1.6
            pmos Vgs 2.1 pmos Vgd 2.2 pmos Vgb 2.3 pmos Vds 2.4 pmos Vdb 1.7 pmos Vsb 1.8} {
        lappend problems {*}[equal "$model $kind" [dict get $limits $model $kind] $value]
    }
    return $problems
}
report_case soa limits/fixture [limits_case]

proc kit_limits_case {} {
    if {[catch {soa::read_limits [soa::limits_path]} limits]} {
        return [list "read_limits failed on the kit: $limits"]
    }
    puts "test_soa: limits of the kit: $limits"
    set problems {}
    foreach model {nmos pmos} {
        foreach {kind value} {Vgs 3.0 Vgd 3.0 Vgb 3.0 Vds 3.0 Vdb 1.6 Vsb 1.6} {
            lappend problems {*}[equal "$model $kind" [dict get $limits $model $kind] $value]
        }
    }
    return $problems
}
report_case soa limits/kit [kit_limits_case]

proc broken_limits {name from to pattern} {
    global fixture_limits scratch
    set text [read_text $fixture_limits]
    if {[string first $from $text] < 0} {
        return [list "the fixture holds no '$from'"]
    }
    set path [file join $scratch $name.lib]
    write_text $path [string map [list $from $to] $text]
    return [refused $name [list soa::read_limits $path] $pattern]
}
report_case soa limits/missing_file [refused missing_limits {soa::read_limits [file join $scratch none.lib]} "*no parameter file*none.lib"]
report_case soa limits/missing_limit [broken_limits missing_limit "VDB_MAX = 1.7 " "" "*model sg13g2_hv_pmos_psp has no VDB_MAX"]
report_case soa limits/garbled_value [broken_limits garbled_value "VSB_MAX = 1.6" "VSB_MAX = 1.6x" \
    "*VSB_MAX of sg13g2_hv_nmos_psp is '1.6x', not a positive number"]
report_case soa limits/zero_value [broken_limits zero_value "VGS_MAX = 2.1" "VGS_MAX = 0" "*VGS_MAX of sg13g2_hv_pmos_psp is '0'*"]
report_case soa limits/twice [broken_limits twice "VDS_MAX = 3.4" "VDS_MAX = 3.4 VDS_MAX = 3.5" "*sets VDS_MAX 2 times"]
report_case soa limits/missing_model [broken_limits missing_model ".model sg13g2_hv_pmos_psp " ".model sg13g2_hv_pmos_other " \
    "*has no model sg13g2_hv_pmos_psp"]

# Buffers of the bench on the extracted netlists
set body [study::bench_body [file join $root study edges.sp]]
set netlists [study::netlists]
set instances [soa::instances $body $netlists]
set devices [soa::bench_devices $instances]
set limits [soa::read_limits [soa::limits_path]]
proc devices_case {} {
    global devices instances
    set problems {}
    foreach {cell instance} {BUFBD_X2 xbd BUF_X3 xb3 BUF_X2 xb2} {
        lappend problems {*}[equal "$cell's instance" [dict get $instances $cell instance] $instance]
    }
    set x3 [dict get $devices BUFBD_X2 X3]
    puts "test_soa: BUFBD_X2 X3: $x3"
    lappend problems {*}[equal "BUFBD_X2 X3's model" [dict get $x3 model] pmos]
    if {[dict get $x3 terminals] ne {Y inner VDD island} || [dict get $x3 nets] ne {ybd xbd.inner vdd xbd.island}} {
        lappend problems "BUFBD_X2 X3 has terminals [dict get $x3 terminals] on [dict get $x3 nets]"
    }
    if {[dict get $devices BUF_X2 X5 nets] ne {yb2 xb2.inner 0 0}} {
        lappend problems "BUF_X2 X5 sits on [dict get $devices BUF_X2 X5 nets], expected yb2 xb2.inner 0 0"
    }
    set nets [lsort [soa::nets $devices]]
    if {$nets ne [lsort {a ybd yb3 yb2 vdd xbd.inner xbd.island xb3.inner xb2.inner}]} {
        lappend problems "the device nets are $nets"
    }
    return $problems
}
report_case soa bench/devices [devices_case]
write_text [file join $scratch other_device.spice] ".subckt BUF_X2 A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends BUF_X2\n"
report_case soa bench/other_device [refused other_device \
    {soa::read_devices [file join $scratch other_device.spice] BUF_X2} "*device X0 is a 'sg13_lv_nmos'*"]
write_text [file join $scratch open_control.sp] "title\nR1 a 0 1k\n.control\nrun\n.end\n"
report_case soa bench/open_control [refused open_control {study::bench_body [file join $scratch open_control.sp]} "*.control without its .endc"]
proc control_case {} {
    global scratch
    write_text [file join $scratch control.sp] "title\nR1 a 0 1k\n.control\nrun\nquit\n.endc\nR2 a 0 2k\n.end\n"
    set body [study::bench_body [file join $scratch control.sp]]
    if {$body ne "R1 a 0 1k\nR2 a 0 2k\n"} {
        return [list "the body without its control block is '$body'"]
    }
    return {}
}
report_case soa bench/control_taken_out [control_case]

# Counting from the fixture log
#   The fixture's larger value comes second for BUFBD_X2 X3 Vdb and first for
#   BUF_X2 X5 Vgs, and one warning follows a progress line's carriage return.
set warnings_log [file join $cases warnings.txt]
proc count_case {} {
    global warnings_log instances devices limits
    if {[catch {soa::read_log $warnings_log bufbd_rise_ns $instances $devices $limits} result]} {
        return [list "read_log failed: $result"]
    }
    lassign $result figures tally total
    puts "test_soa: fixture log: $total warnings, $tally"
    set problems [equal total $total 7]
    lappend problems {*}[equal bufbd_rise_ns [dict get $figures bufbd_rise_ns] 5.14962e+00]
    foreach {phase cell device kind count largest} {
        transient BUF_X2 X5 Vgs 2 3.25
        transient BUF_X2 X5 Vdb 1 2.5
        transient BUFBD_X2 X3 Vdb 2 3.3
        operating_point BUFBD_X2 X3 Vgd 1 44.2736
        operating_point BUF_X2 X5 Vsb 1 37.1013
    } {
        if {![dict exists $tally $phase $cell $device $kind]} {
            lappend problems "no $phase count of $cell $device $kind"
            continue
        }
        lassign [dict get $tally $phase $cell $device $kind] counted highest
        lappend problems {*}[equal "$phase $cell $device $kind count" $counted $count]
        lappend problems {*}[equal "$phase $cell $device $kind largest" $highest $largest]
    }
    foreach phase {transient operating_point} expected {3 2} {
        set kinds 0
        dict for {cell named} [dict get $tally $phase] {
            dict for {device fields} $named {
                incr kinds [dict size $fields]
            }
        }
        lappend problems {*}[equal "$phase device kinds" $kinds $expected]
    }
    return $problems
}
report_case soa count/fixture [count_case]

# Write the fixture's transient counts as a list-table
proc rst_case {} {
    global warnings_log instances devices limits
    lassign [soa::read_log $warnings_log bufbd_rise_ns $instances $devices $limits] figures tally total
    set text [soa::rst_table "fixture" $tally $devices]
    set problems {}
    foreach pattern {
        "\\* - BUF_X2\n     - X5\n     - nmos\n     - Y, inner, VSS, VSS\n     - 2 \\(3\\.250\\)\n"
        "\\* - BUFBD_X2\n     - X3\n(     - [^\n]*\n){6}     - 2 \\(3\\.300\\)\n"
    } {
        if {![regexp $pattern $text]} {
            lappend problems "no row matching '$pattern'"
        }
    }
    if {[regexp {44\.27|37\.10} $text]} {
        lappend problems "the table holds a warning of the operating point search"
    }
    return $problems
}
report_case soa report/rst_table [rst_case]

proc broken_log {name from to pattern} {
    global warnings_log scratch instances devices limits
    set text [read_text $warnings_log]
    if {[string first $from $text] < 0} {
        return [list "the fixture holds no '$from'"]
    }
    set path [file join $scratch $name.log]
    write_text $path [string map [list $from $to] $text]
    return [refused $name [list soa::read_log $path bufbd_rise_ns $instances $devices $limits] $pattern]
}
report_case soa count/garbled [refused garbled \
    {soa::read_log [file join $cases garbled.txt] bufbd_rise_ns $instances $devices $limits} \
    "*garbled.txt:20: cannot read 'OSDI(debug) n.xb2.x5.nsg13_hv_nmos: PSP103VA: Vgs=3.05 has exceeded'"]
report_case soa count/missing_log [refused missing_log \
    {soa::read_log [file join $scratch none.log] bufbd_rise_ns $instances $devices $limits} "no ngspice log *none.log"]
report_case soa count/no_warnings [refused no_warnings \
    {soa::read_log [file join $cases no_warnings.txt] bufbd_rise_ns $instances $devices $limits} "*holds no warning; SWSOA did not take effect"]
report_case soa count/garbled_value [broken_log garbled_value "Vdb=-3.1 " "Vdb=-3.1x " "*cannot read*Vdb=-3.1x*"]
report_case soa count/trailing_text [broken_log trailing_text "Vdb_max=1.6\nOSDI" "Vdb_max=1.6 V\nOSDI" "*cannot read*Vdb_max=1.6 V'"]
report_case soa count/wrong_limit [broken_log wrong_limit "Vdb=2.5 has exceeded Vdb_max=1.6" "Vdb=2.5 has exceeded Vdb_max=1.8" \
    "*BUF_X2 X5 warns of Vdb past 1.8 V, but the kit's limit for nmos is 1.6 V"]
report_case soa count/other_kind_limit [broken_log other_kind_limit "Vgs=3.05 has exceeded Vgs_max=3" \
    "Vgs=3.05 has exceeded Vds_max=3" "*a Vgs warning compares with Vds_max*"]
report_case soa count/unknown_kind [broken_log unknown_kind "Vgs=3.05 has exceeded Vgs_max=3" \
    "Vge=3.05 has exceeded Vge_max=3" "*unknown kind Vge*"]
report_case soa count/unknown_device [broken_log unknown_device "n.xbd.x3.nsg13_hv_pmos: PSP103VA: Vdb=-3.1" \
    "n.xbd.x19.nsg13_hv_pmos: PSP103VA: Vdb=-3.1" "*BUFBD_X2 has no device x19"]
report_case soa count/unknown_instance [broken_log unknown_instance "n.xbd.x3.nsg13_hv_pmos: PSP103VA: Vdb=-3.1" \
    "n.xbe.x3.nsg13_hv_pmos: PSP103VA: Vdb=-3.1" "*instance xbe of 'xbe.x3.nsg13_hv_pmos' is no study buffer"]
report_case soa count/wrong_model [broken_log wrong_model "n.xbd.x3.nsg13_hv_pmos: PSP103VA: Vdb=-3.1" \
    "n.xbd.x3.nsg13_hv_nmos: PSP103VA: Vdb=-3.1" "*BUFBD_X2 X3 is a pmos, but the warning names sg13_hv_nmos"]
report_case soa count/error_line [broken_log error_line "No. of Data Rows" "Error: no such vector v(yb4)\nNo. of Data Rows" \
    "ngspice failed (*): Error: no such vector v(yb4)"]
report_case soa count/no_transient [broken_log no_transient "Initial Transient Solution" "Initial Solution" \
    "*holds 0 lines 'Initial Transient Solution'*"]
report_case soa count/missing_figure [broken_log missing_figure "bufbd_rise_ns       =  5.14962e+00" "" "*prints no bufbd_rise_ns"]

# Sums over the loads, the larger value first and second
proc merge_case {} {
    set first [dict create transient [dict create BUF_X2 [dict create X5 [dict create Vgs {2 3.25} Vdb {1 2.5}]]]]
    set second [dict create transient [dict create BUF_X2 [dict create X5 [dict create Vgs {3 3.1} Vdb {4 2.7}]]] \
        operating_point [dict create BUF_X2 [dict create X5 [dict create Vsb {1 37.1}]]]]
    set problems {}
    foreach {label one other} [list "first then second" $first $second "second then first" $second $first] {
        set merged [soa::merge [soa::merge {} $one] $other]
        lappend problems {*}[equal "$label Vgs" [dict get $merged transient BUF_X2 X5 Vgs] {5 3.25}]
        lappend problems {*}[equal "$label Vdb" [dict get $merged transient BUF_X2 X5 Vdb] {5 2.7}]
        lappend problems {*}[equal "$label Vsb" [dict get $merged operating_point BUF_X2 X5 Vsb] {1 37.1}]
    }
    lappend problems {*}[equal "phase total" [soa::phase_total [soa::merge $first $second] transient] {10 2 3.25}]
    return $problems
}
report_case soa count/merge [merge_case]

# Waveform differences
#   One device with its terminals d g s b on four nets; the first row holds
#   the larger Vgs and Vgb, the second the larger Vgd, where it is negative,
#   Vds, Vdb and Vsb. Each kind's largest differs from every other's.
set one_device [dict create CELL [dict create X0 [dict create model nmos terminals {D G S B} nets {d g s b}]]]
proc waves_text {rows} {
    set text " time v(d) v(g) v(s) v(b)\n"
    set time 0
    foreach row $rows {
        append text "$time $row\n"
        incr time
    }
    return $text
}
set wave_rows [list "1.0 3.4 -0.2 -0.1" "2.9 0.2 0.3 -1.5"]
for {set index 2} {$index < 10} {incr index} {
    lappend wave_rows "0 0 0 0"
}
proc waveform_case {order} {
    global scratch one_device wave_rows
    set rows [expr {$order eq "forward" ? $wave_rows : [lreverse $wave_rows]}]
    set path [file join $scratch waves_$order.txt]
    write_text $path [waves_text $rows]
    if {[catch {soa::waveform_largest [soa::read_waves $path {d g s b}] $one_device} largest]} {
        return [list "the waveform differences failed: $largest"]
    }
    puts "test_soa: waveform differences, rows $order: [dict get $largest CELL X0]"
    set problems {}
    foreach {kind value} {Vgs 3.6 Vgd 2.7 Vgb 3.5 Vds 2.6 Vdb 4.4 Vsb 1.8} {
        lappend problems {*}[within $kind [dict get $largest CELL X0 $kind] $value 1e-9]
    }
    return $problems
}
report_case soa waves/forward [waveform_case forward]
report_case soa waves/reversed [waveform_case reverse]
report_case soa waves/missing_file [refused missing_waves {soa::read_waves [file join $scratch none.txt] {d g s b}} "no waveform file *none.txt"]
write_text [file join $scratch wrong_header.txt] [string map {v(b) v(x)} [waves_text $wave_rows]]
report_case soa waves/wrong_header [refused wrong_header {soa::read_waves [file join $scratch wrong_header.txt] {d g s b}} \
    "*:1: 'time v(d) v(g) v(s) v(x)' does not name the vectors time v(d) v(g) v(s) v(b)"]
write_text [file join $scratch not_a_number.txt] [string map {3.4 nan} [waves_text $wave_rows]]
report_case soa waves/not_a_number [refused not_a_number {soa::read_waves [file join $scratch not_a_number.txt] {d g s b}} \
    "*is not a number"]
write_text [file join $scratch short_row.txt] "[waves_text $wave_rows]9 0 0\n"
report_case soa waves/short_row [refused short_row {soa::read_waves [file join $scratch short_row.txt] {d g s b}} "*holds 3 fields, not 5"]
write_text [file join $scratch few_points.txt] [waves_text [lrange $wave_rows 0 1]]
report_case soa waves/few_points [refused few_points {soa::read_waves [file join $scratch few_points.txt] {d g s b}} "*time points, too few"]

# Warnings against the waveforms
#   One nmos with the kit's limits: Vds passes its limit and warns as its
#   waveform does, and each case changes one other kind.
proc agreement {changes} {
    global one_device limits
    set largest [dict create Vgs 0.0 Vgd 0.0 Vgb 0.0 Vds 3.3 Vdb 0.0 Vsb 0.0]
    set transient [dict create Vds {10 3.3}]
    set operating_point {}
    foreach {what kind value} $changes {
        switch -- $what {
            wave { dict set largest $kind $value }
            warned { dict set transient $kind [list 3 $value] }
            searched { dict set operating_point $kind [list 2 $value] }
        }
    }
    set tally [dict create transient [dict create CELL [dict create X0 $transient]] \
        operating_point [dict create CELL [dict create X0 $operating_point]]]
    return [soa::agreement [dict create CELL [dict create X0 $largest]] $tally $one_device $limits]
}
proc agreed {label changes {pattern ""}} {
    if {[catch {agreement $changes} lines]} {
        return [list "$label was refused: $lines"]
    }
    puts "test_soa: $label: [join $lines { | }]"
    if {$pattern ne "" && ![string match $pattern [join $lines "\n"]]} {
        return [list "$label printed no line matching '$pattern'"]
    }
    return {}
}
set margin $soa::margin
set tolerance $soa::tolerance
set inside [expr {3.0 + $margin - 0.001}]
set past [expr {3.0 + $margin + 0.001}]
report_case soa agreement/margin_inside [agreed margin_inside [list wave Vgs $inside] "*Not judged, CELL X0 Vgs*"]
report_case soa agreement/margin_past [refused margin_past [list agreement [list wave Vgs $past]] \
    "CELL X0 Vgs: the waveform reaches [format %.4f $past] V*but the model never warned in the transient"]
report_case soa agreement/search_only [refused search_only [list agreement [list wave Vgs 3.3 searched Vgs 3.3]] \
    "*never warned in the transient"]
foreach sign {1 -1} {
    set near [expr {3.3 + $sign * ($tolerance - 0.001)}]
    set far [expr {3.3 + $sign * ($tolerance + 0.001)}]
    report_case soa agreement/tolerance_inside_$sign [agreed tolerance_inside_$sign [list wave Vgs 3.3 warned Vgs $near] \
        [format "*at most %+.4f V apart (CELL X0 Vgs)*" [expr {$near - 3.3}]]]
    report_case soa agreement/tolerance_past_$sign [refused tolerance_past_$sign [list agreement [list wave Vgs 3.3 warned Vgs $far]] \
        "CELL X0 Vgs: the largest warning in the transient is*apart (tolerance $tolerance V)"]
}
report_case soa agreement/overshoot [agreed overshoot {wave Vsb 0.0 searched Vsb 33.27 wave Vdb 1.55 warned Vdb 1.62} \
    "*2 device kinds warn while the waveform stays within the limit*CELL X0 Vdb: 3 in the transient up to 1.6200 V*CELL X0 Vsb: 2 in the operating point up to 33.2700 V*"]
report_case soa agreement/worst_first [agreed worst_first {wave Vgs 3.3 warned Vgs 3.36 wave Vgd 3.3 warned Vgd 3.31} \
    "*+0.0600 V apart (CELL X0 Vgs)*"]
report_case soa agreement/worst_second [agreed worst_second {wave Vgs 3.3 warned Vgs 3.31 wave Vgd 3.3 warned Vgd 3.36} \
    "*+0.0600 V apart (CELL X0 Vgd)*"]
report_case soa agreement/nothing_compared [refused nothing_compared {agreement {wave Vds 2.9 warned Vds 3.1}} "*nothing was compared"]
report_case soa agreement/missing_wave [refused missing_wave \
    {soa::agreement [dict create CELL [dict create X0 {Vgs 0.0}]] {} $one_device $limits} "no waveform largest of Vgd for CELL X0"]

# Short runs of BUF_X2
#   An edge at 0.1 ns into no load, for 2 ns, at tt: with the check switched
#   on, the warnings must carry the kit's limits and agree with the waveforms.
set buf_x2 [file join $root build extracted BUF_X2.spice]
set buf_x2_instances [dict create BUF_X2 [dict create instance xb2 ports {A a Y yb2 VDD vdd VSS 0} netlist $buf_x2]]
set buf_x2_devices [soa::bench_devices $buf_x2_instances]
proc buf_x2_deck {title cell parameters} {
    global root buf_x2 buf_x2_devices
    set body "Vdd vdd 0 {vdd}\nVin a 0 pulse(0 {vdd} 0.1n 0.1n 0.1n 1n 4n)\nxb2 a yb2 vdd 0 $cell\n"
    append body ".option method=gear reltol=1e-4\n.tran 2p 2n\n.meas tran yb2_high max v(yb2)\n"
    return [study::deck_text $title [study::corner [file join $root signoff flank.toml] tt] \
        [list $buf_x2] $body $parameters [soa::control [soa::nets $buf_x2_devices]]]
}
proc run_case {} {
    global scratch limits buf_x2_instances buf_x2_devices
    set nets [soa::nets $buf_x2_devices]
    set deck [buf_x2_deck "BUF_X2 with the SOA check" BUF_X2 {swsoa 1}]
    set folder [file join $scratch run]
    puts "test_soa: running BUF_X2 alone for 2 ns at tt"
    flush stdout
    if {[catch {soa::run $folder $deck yb2_high $buf_x2_instances $buf_x2_devices $limits} result]} {
        return [list "the run failed: $result"]
    }
    lassign $result figures tally total
    lassign [soa::phase_total $tally transient] count
    set high [dict get $figures yb2_high]
    puts "test_soa: run: $total warnings, $count in the transient, Y up to $high V"
    if {[catch {soa::agreement [soa::waveform_largest [soa::read_waves [file join $folder waves.txt] $nets] $buf_x2_devices] \
            $tally $buf_x2_devices $limits} lines]} {
        return [list "the warnings disagree with the waveforms: $lines"]
    }
    puts "test_soa: run: [join $lines { | }]"

    # Compare X5's drain to bulk, Y to VSS, with ngspice's own largest of Y
    if {![dict exists $tally transient BUF_X2 X5 Vdb]} {
        return [list "BUF_X2 X5 never warned of Vdb while Y rose to VDD"]
    }
    set warned [lindex [dict get $tally transient BUF_X2 X5 Vdb] 1]
    if {abs($warned - $high) > $soa::tolerance} {
        return [list [format "X5's largest Vdb warning is %.4f V, Y's largest %.4f V" $warned $high]]
    }
    return {}
}
report_case soa run/buf_x2 [run_case]
report_case soa run/switch_off [refused switch_off {soa::run [file join $scratch switch_off] \
    [buf_x2_deck "BUF_X2 without the SOA check" BUF_X2 {}] yb2_high $buf_x2_instances $buf_x2_devices $limits} \
    "*holds no warning; SWSOA did not take effect"]
report_case soa run/missing_cell [refused missing_cell {soa::run [file join $scratch missing_cell] \
    [buf_x2_deck "BUF_X9 with the SOA check" BUF_X9 {swsoa 1}] yb2_high $buf_x2_instances $buf_x2_devices $limits} \
    "ngspice exited with status 1*Error: unknown subckt: xb2 a yb2 vdd 0 buf_x9"]

file delete -force $scratch
