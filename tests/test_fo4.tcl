# FO4 bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts fo4.tcl]
source [file join $root scripts liberty.tcl]
require_env PDK_ROOT fo4
set cases [file join $root tests cases fo4]
set scratch [file join $root build tests fo4.[pid]]
file delete -force $scratch
file mkdir $scratch

# Write the typical corner's model header, as signoff writes it for a bench
set tt [dict create name tt process tt vdd 3.3 temp 25]
set header [file join $scratch header.spice]
write_text $header "* tt\n[characterize::model_lines $tt]\n.temp 25\n"

# SPICE numbers: each suffix scales, and a garbled number is refused
set problems {}
foreach {text value} {1.5f 1.5e-15 2meg 2e6 2MEG 2e6 3.4239e-16 3.4239e-16 1e-3p 1e-15 7 7.0 .5u 5e-7} {
    set got [characterize::spice_value $text test]
    if {abs($got - $value) > 1e-9 * abs($value)} {
        lappend problems "$text read as $got, expected $value"
    }
}
lappend problems {*}[expect_error "1.2x" {characterize::spice_value 1.2x test} "*'1.2x' is not a number*"]
report_case fo4 spice_value $problems

# Device-only copy: both capacitors dropped and summed, the devices kept
set problems {}
set copy [file join $scratch wired_devices.spice]
lassign [fo4::device_netlist [file join $cases wired.spice] INV_X1 $copy] count sum
if {$count != 2 || abs($sum - 1.25e-15) > 1e-24} {
    lappend problems "dropped $count capacitors of $sum F, expected 2 of 1.25e-15 F"
}
set text [read_text $copy]
if {[regexp -line {^C} $text] || [regexp -all -line {^X} $text] != 2 || ![string match "*.ends INV_X1*" $text]} {
    lappend problems "the copy is not the two devices in the whole subcircuit: $text"
}
report_case fo4 device_netlist/drops_wiring $problems

# Device-only copy: a resistor is refused, because the copy could not join the pieces
report_case fo4 device_netlist/resistor [expect_error "resistor.spice" \
    {fo4::device_netlist [file join $cases resistor.spice] INV_X1 [file join $scratch resistor_devices.spice]} \
    "*resistor 'Rw0 Y Y__1 12.5'*"]

# Delay check: just inside and just past the half period, for each delay in turn
set limit 2.5e-9
set problems {}
foreach name {rise_s fall_s} {
    set good [dict create rise_s 2e-10 fall_s 2e-10]
    foreach {value verdict} [list [expr {$limit * 0.99}] pass [expr {$limit * 1.01}] fail 0.0 fail -1e-12 fail] {
        set values [dict replace $good $name $value]
        set failed [catch {fo4::check_delays $values $limit test} message]
        if {$verdict eq "pass" && $failed} {
            lappend problems "$name = $value was refused: $message"
        } elseif {$verdict eq "fail" && !$failed} {
            lappend problems "$name = $value was taken"
        } elseif {$failed && ![string match "*$name is*does not invert*" $message]} {
            lappend problems "$name = $value said '$message'"
        }
    }
}
report_case fo4 check_delays/limits $problems

# Run the whole bench on one netlist; returns its exit status, errors and printed figures
proc bench {name netlist args} {
    global root scratch header
    set out [file join $scratch $name.out]
    set errors [file join $scratch $name.err]
    set status [run_status [list [info nameofexecutable] [file join $root scripts fo4.tcl] \
        -header $header -netlist $netlist -work [file join $scratch work_$name] -vdd 3.3 {*}$args] $out $errors]
    set figures [dict create]
    foreach line [split [read_text $out] "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    set message [string trim [read_text $errors]]
    puts "test_fo4: $name: exit status $status[expr {$message eq "" ? "" : ", $message"}]"
    return [list $status $message $figures]
}

# Refused inputs: each must fail and print no figure
proc refused {name pattern netlist args} {
    lassign [bench $name $netlist {*}$args] status message figures
    set problems [expect_refusal $status $message $pattern]
    if {[dict size $figures] > 0} {
        lappend problems "printed figures all the same: $figures"
    }
    return $problems
}
report_case fo4 input/missing_netlist [refused missing_netlist "*no netlist*" [file join $scratch none.spice]]
report_case fo4 input/garbled_line [refused garbled_line "*cannot read 'Cw0 A VSS'*" [file join $cases garbled.spice]]
report_case fo4 input/ngspice_fails [refused ngspice_fails "*ngspice*" [file join $cases nokit.spice]]
report_case fo4 input/not_inverting [refused not_inverting "*does not invert*" [file join $cases buffer.spice] -cell BUF]
report_case fo4 input/missing_pin [refused missing_pin "*without B*" [file join $cases wired.spice] -input B]
report_case fo4 input/missing_header [refused missing_header "*no model header*" \
    [file join $cases wired.spice] -header [file join $scratch none_header.spice]]

# Run with neither the options nor signoff's variables
set problems {}
set saved [array get env SIGNOFF_*]
foreach {variable value} $saved {
    unset env($variable)
}
set status [run_status [list [info nameofexecutable] [file join $root scripts fo4.tcl]] \
    [file join $scratch bare.out] [file join $scratch bare.err]]
array set env $saved
set message [string trim [read_text [file join $scratch bare.err]]]
puts "test_fo4: no options: exit status $status, $message"
report_case fo4 input/no_signoff_variables [expect_refusal $status $message "*no -header and no SIGNOFF_HEADER*"]

# Read a Liberty table at a slew and load by bilinear interpolation
proc lookup {table slew load} {
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set values [dict get $table values]
    foreach {axis value} [list slews $slew loads $load] {
        set points [set $axis]
        set index 0
        while {$index < [llength $points] - 2 && [lindex $points [expr {$index + 1}]] < $value} {
            incr index
        }
        set low [lindex $points $index]
        set high [lindex $points [expr {$index + 1}]]
        set ${axis}_index $index
        set ${axis}_share [expr {($value - $low) / ($high - $low)}]
    }
    set i $slews_index
    set j $loads_index
    set a [lindex $values $i $j]
    set b [lindex $values $i [expr {$j + 1}]]
    set c [lindex $values [expr {$i + 1}] $j]
    set d [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    set near [expr {$a + ($b - $a) * $loads_share}]
    set far [expr {$c + ($d - $c) * $loads_share}]
    return [expr {$near + ($far - $near) * $slews_share}]
}

# Compare a chain's second stage with a Liberty of the same netlist
#   The Liberty is read at the stage's own input slews and at four times its
#   input capacitance. The chain's edges are not the characteriser's ramps, so
#   the mean delay is held to 8%, which a factor of 2 breaks, and so is the
#   rise-to-fall ratio, which a swap of the edges inverts; the case fails if
#   the inverted ratio would pass too.
proc against_liberty {label values library_path} {
    set problems {}
    if {[catch {liberty::read $library_path} library]} {
        return [list "cannot read $library_path: $library"]
    }
    set cell [liberty::group $library cell INV_X1]
    set load [expr {4.0 * [liberty::attr [liberty::group $cell pin A] capacitance]}]
    set timing [lindex [liberty::groups [liberty::group $cell pin Y] timing] 0]
    set rise [expr {1000.0 * [lookup [liberty::table [lindex [liberty::groups $timing cell_rise] 0]] \
        [expr {[dict get $values input_fall_s] * 1e9}] $load]}]
    set fall [expr {1000.0 * [lookup [liberty::table [lindex [liberty::groups $timing cell_fall] 0]] \
        [expr {[dict get $values input_rise_s] * 1e9}] $load]}]
    set chain_rise [expr {[dict get $values rise_s] * 1e12}]
    set chain_fall [expr {[dict get $values fall_s] * 1e12}]
    puts [format "test_fo4: %s: chain rise %.1f ps, fall %.1f ps; Liberty at %.1f fF rise %.1f ps, fall %.1f ps" \
        $label $chain_rise $chain_fall [expr {$load * 1000}] $rise $fall]
    lappend problems {*}[within "$label mean delay (ps)" [expr {($chain_rise + $chain_fall) / 2}] \
        [expr {($rise + $fall) / 2}] 0.08]
    lappend problems {*}[within "$label rise over fall" [expr {$chain_rise / $chain_fall}] [expr {$rise / $fall}] 0.08]
    if {[llength [within swapped [expr {$chain_fall / $chain_rise}] [expr {$rise / $fall}] 0.08]] == 0} {
        lappend problems "$label: rise and fall lie too close ($chain_rise, $chain_fall ps) for a swap to show"
    }
    return $problems
}

# Read the values that a chain run left in its folder
proc chain_values {folder} {
    return [characterize::read_values [file join $folder values.txt] $fo4::names]
}

# The whole bench on the extracted INV_X1, against the committed Liberty and a
# Liberty of the device-only netlist that the characteriser writes here
set netlist [file join $root build extracted INV_X1.spice]
if {![file exists $netlist]} {
    report_case fo4 second_simulation/extracted [list "no $netlist; run make first"]
    report_case fo4 second_simulation/devices [list "no $netlist; run make first"]
} else {
    lassign [bench inv_x1 $netlist] status message figures
    set work [file join $scratch work_inv_x1]
    set problems {}
    if {$status != 0 || [dict size $figures] != 5} {
        lappend problems "the bench failed (status $status): $message"
        report_case fo4 second_simulation/extracted $problems
        report_case fo4 second_simulation/devices $problems
    } else {
        # Check that the figures are the chains' own, in the right sense
        set extracted [chain_values [file join $work fo4_extracted]]
        set devices [chain_values [file join $work fo4_devices]]
        set mean [expr {([dict get $extracted rise_s] + [dict get $extracted fall_s]) * 0.5e12}]
        set device_mean [expr {([dict get $devices rise_s] + [dict get $devices fall_s]) * 0.5e12}]
        lappend problems {*}[within fo4_ps [dict get $figures fo4_ps] $mean 1e-4]
        lappend problems {*}[within rise_ps [dict get $figures rise_ps] [expr {[dict get $extracted rise_s] * 1e12}] 1e-4]
        lappend problems {*}[within fall_ps [dict get $figures fall_ps] [expr {[dict get $extracted fall_s] * 1e12}] 1e-4]
        lappend problems {*}[within devices_fo4_ps [dict get $figures devices_fo4_ps] $device_mean 1e-4]
        lappend problems {*}[within wiring_ratio [dict get $figures wiring_ratio] [expr {$mean / $device_mean}] 1e-4]
        if {[dict get $figures wiring_ratio] <= 1.0} {
            lappend problems "wiring_ratio [dict get $figures wiring_ratio] is not above 1, so its sense is turned"
        }
        lappend problems {*}[against_liberty extracted $extracted [file join $root lib flank_hv_tt_3p30V_25C.lib]]
        report_case fo4 second_simulation/extracted $problems

        # Characterise the device-only netlist at tt and compare its chain
        set problems {}
        set folder [file join $scratch devices_netlist]
        file mkdir $folder
        file copy [file join $work fo4_devices.spice] [file join $folder INV_X1.spice]
        set config [file join $scratch tt.toml]
        write_text $config "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 25\n"
        set out [file join $scratch devices_lib]
        set log [file join $scratch devices_lib.log]
        set status [run_status [list [info nameofexecutable] [file join $root scripts characterize.tcl] \
            -config $config -only INV_X1 -jobs 2 -netlists $folder -lef [file join $root build lef] \
            -out $out -work [file join $scratch devices_work]] $log $log.err]
        puts "test_fo4: characterised the device-only INV_X1: exit status $status"
        if {$status != 0} {
            lappend problems "the characteriser failed on the device-only netlist: [read_text $log.err]"
        } else {
            lappend problems {*}[against_liberty devices $devices [file join $out flank_hv_tt_3p30V_25C.lib]]
        }
        report_case fo4 second_simulation/devices $problems
    }
}

file delete -force $scratch
