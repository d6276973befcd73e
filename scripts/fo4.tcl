# FO4 bench of an inverter, extracted and device-only

source [file join [file dirname [file normalize [info script]]] characterize.tcl]

namespace eval fo4 {
    # Chain of inverters, each driving the next and three more, so four in all
    #   The first stage shapes the edge, the second is measured, the later ones
    #   give the second its load as it would see it in a chain.
    variable stages 4
    variable fanout 4
    variable measured 2

    # Input pulse at the first stage, in ns
    variable rise_at 1.0
    variable fall_at 6.0
    variable ramp 0.1
    variable stop 11.0
    variable step 0.001

    # Figures that each run prints, in seconds: the measured stage's delays to
    # its rising and falling output, and the 20 to 80 percent slews of its input
    variable names {rise_s fall_s input_fall_s input_rise_s}
}

# Stop with a message
proc fo4::fail {message} {
    characterize::fail $message
}

# Write a copy of a netlist without its wiring capacitors
#   Only C lines are dropped. A resistor would split a net into pieces that the
#   copy could not join again, so a netlist with one fails. Returns the count
#   and the sum in farads of the capacitors dropped.
proc fo4::device_netlist {path cell out} {
    characterize::read_netlist $path $cell
    set lines [characterize::file_lines $path]
    set kept {}
    set count 0
    set sum 0.0
    set number 0
    foreach line $lines {
        incr number
        set first [string tolower [string index [string trim $line] 0]]
        if {$first eq "r"} {
            fail "$path:$number: resistor '[string trim $line]'; the device-only copy cannot join the pieces of a net"
        }
        if {$first eq "c"} {
            set value [lindex [regexp -all -inline {\S+} $line] 3]
            set sum [expr {$sum + [characterize::spice_value $value "$path:$number"]}]
            incr count
            continue
        }
        lappend kept $line
    }
    set handle [open $out w]
    puts -nonewline $handle "* $cell without its wiring capacitors, written by scripts/fo4.tcl from $path\n"
    puts -nonewline $handle [join $kept "\n"]
    close $handle
    return [list $count $sum]
}

# Name the instance line of one inverter
proc fo4::instance {name cell ports input output node_in node_out} {
    set nodes {}
    foreach port $ports {
        if {$port eq $input} {
            lappend nodes $node_in
        } elseif {$port eq $output} {
            lappend nodes $node_out
        } else {
            lappend nodes $port
        }
    }
    return "$name [join $nodes] $cell\n"
}

# Write the chain deck
proc fo4::deck {title header netlist cell ports input output vdd} {
    variable stages
    variable fanout
    variable measured
    variable rise_at
    variable fall_at
    variable ramp
    variable stop
    variable step
    variable names
    set text "* $cell FO4 chain, $title\n.include $header\n.include $netlist\n"
    append text "vvdd VDD 0 $vdd\nvvss VSS 0 0\n"
    append text [format "vin n0 0 pwl(0 0 %gn 0 %gn %g %gn %g %gn 0)\n" $rise_at [expr {$rise_at + $ramp}] $vdd \
        $fall_at $vdd [expr {$fall_at + $ramp}]]

    # Draw each stage and the three inverters beside the next one
    for {set stage 1} {$stage <= $stages} {incr stage} {
        append text [instance xs$stage $cell $ports $input $output n[expr {$stage - 1}] n$stage]
        set extra [expr {$stage < $stages ? $fanout - 1 : $fanout}]
        for {set load 1} {$load <= $extra} {incr load} {
            append text [instance xl${stage}_$load $cell $ports $input $output n$stage l${stage}_$load]
        }
    }

    # Measure the second stage at half of VDD
    #   Its output rises after its input falls, on the pulse's first edge.
    set half [expr {$vdd / 2.0}]
    set before n[expr {$measured - 1}]
    set after n$measured
    append text "$characterize::transient_options\n.control\nset numdgt=10\ntran ${step}n ${stop}n\n"
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    append text "meas tran rise_s trig v($before) val=$half fall=1 targ v($after) val=$half rise=1\n"
    append text "meas tran fall_s trig v($before) val=$half rise=1 targ v($after) val=$half fall=1\n"
    append text "meas tran input_fall_s trig v($before) val=$high fall=1 targ v($before) val=$low fall=1\n"
    append text "meas tran input_rise_s trig v($before) val=$low rise=1 targ v($before) val=$high rise=1\n"
    append text "print [join $names] > values.txt\nquit\n.endc\n.end\n"
    return $text
}

# Check that each delay follows the edge it belongs to
#   A delay outside 0 to limit seconds comes from the other edge of the pulse,
#   which is what a chain that does not invert gives.
proc fo4::check_delays {values limit where} {
    foreach name {rise_s fall_s} {
        set value [dict get $values $name]
        if {$value <= 0.0 || $value >= $limit} {
            fail "$where: $name is $value s, outside 0 to $limit s; the chain does not invert as an inverter's would"
        }
    }
}

# Run the chain of one netlist in a folder; returns the figures in seconds
proc fo4::chain {folder label header netlist cell ports input output vdd} {
    variable names
    variable rise_at
    variable fall_at
    characterize::write_run $folder [deck $label $header $netlist $cell $ports $input $output $vdd]
    set values [characterize::run_values $folder $names]
    check_delays $values [expr {($fall_at - $rise_at) * 1e-9 / 2.0}] $folder
    return $values
}

# Print a figure for signoff
proc fo4::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Run both chains and print the figures
proc fo4::main {arguments} {
    global env
    set defaults [dict create -cell INV_X1 -input A -output Y -header "" -netlist "" -work "" -vdd ""]
    set from_signoff {-header SIGNOFF_HEADER -netlist SIGNOFF_NETLIST -work SIGNOFF_DIR -vdd SIGNOFF_VDD}
    foreach {option variable} $from_signoff {
        if {[info exists env($variable)]} {
            dict set defaults $option $env($variable)
        }
    }
    set options [characterize::options $defaults $arguments \
        "fo4.tcl ?-cell NAME? ?-input PIN? ?-output PIN? ?-header FILE? ?-netlist FILE? ?-work DIR? ?-vdd VOLTS?"]
    foreach {option variable} $from_signoff {
        if {[dict get $options $option] eq ""} {
            fail "no $option and no $variable; run this from signoff or name it"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set cell [dict get $options -cell]
    set input [dict get $options -input]
    set output [dict get $options -output]
    set header [file normalize [dict get $options -header]]
    set netlist [file normalize [dict get $options -netlist]]
    set work [file normalize [dict get $options -work]]
    set vdd [characterize::number [dict get $options -vdd] "-vdd"]
    if {![file readable $header]} {
        fail "no model header $header"
    }

    # Check the ports and write the device-only netlist
    set ports [characterize::read_netlist $netlist $cell]
    foreach pin [list $input $output] {
        if {$pin ni $ports} {
            fail "$netlist: $cell has ports $ports, without $pin"
        }
    }
    set devices [file join $work fo4_devices.spice]
    file mkdir $work
    lassign [device_netlist $netlist $cell $devices] count sum
    puts [format "fo4: %s from %s, %d wiring capacitors of %.4g fF dropped in %s" \
        $cell $netlist $count [expr {$sum * 1e15}] $devices]
    flush stdout

    # Run the chain on the extracted cell, then on its devices alone
    set figures [dict create]
    foreach {label path} [list extracted $netlist devices $devices] {
        set folder [file join $work fo4_$label]
        puts "fo4: running the $label chain in $folder"
        flush stdout
        set values [chain $folder $label $header $path $cell $ports $input $output $vdd]
        set rise [expr {[dict get $values rise_s] * 1e12}]
        set fall [expr {[dict get $values fall_s] * 1e12}]
        dict set figures $label [list $rise $fall [expr {($rise + $fall) / 2.0}]]
        puts [format "fo4: %s: rise %.2f ps, fall %.2f ps" $label $rise $fall]
        flush stdout
    }

    # Print the figures
    lassign [dict get $figures extracted] rise fall mean
    set device_mean [lindex [dict get $figures devices] 2]
    figure fo4_ps $mean
    figure rise_ps $rise
    figure fall_ps $fall
    figure devices_fo4_ps $device_mean
    figure wiring_ratio [expr {$mean / $device_mean}]
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {fo4::main $::argv} message]} {
        puts stderr "fo4: error: $message"
        exit 1
    }
}
