# Safe operating area of the study buffers

source [file join [file dirname [file normalize [info script]]] run_deck.tcl]

namespace eval soa {
    variable root $characterize::root

    # Corners and loads (pF) of the edge bench
    variable corners {tt ss}
    variable loads {1 3 5}

    # Kinds of warning, each with the name of its limit on the kit's model card
    variable kinds {Vgs VGS_MAX Vgd VGD_MAX Vgb VGB_MAX Vds VDS_MAX Vdb VDB_MAX Vsb VSB_MAX}

    # Devices of the extracted netlists, each with its model card
    variable models {nmos sg13g2_hv_nmos_psp pmos sg13g2_hv_pmos_psp}

    # Point of the check against the waveforms: corner and load (pF)
    variable check_corner tt
    variable check_load_pf 3

    # Waveform check (V): a device and kind whose waveform passes its limit by
    # more than the margin must warn in the transient, and its largest warning
    # there must lie within the tolerance of the waveform's largest
    #   Both are 0.08 V, because the model compares the voltages of its
    #   internal nodes, behind the gate, junction and bulk resistances, and
    #   these stood up to 0.046 V from the terminals' at tt and 3 pF.
    variable margin 0.08
    variable tolerance 0.08

    # Lines that mark a failed ngspice run, as characterize::check_log finds them
    variable errors {^\s*error|\serror:|timestep too small|singular matrix|no such vector|is not available}

    # Figure that shows the transient ran to its end
    variable figure bufbd_rise_ns
}

# Stop with a message
proc soa::fail {message} {
    characterize::fail $message
}

# Name the kit's parameter file of the thick-oxide devices
proc soa::limits_path {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_parm.lib]
}

# Read each model's limits from the kit's parameter file; returns model to kind to volts
#   A model card runs from its .model line over its + lines; comments and
#   blank lines may stand between them.
proc soa::read_limits {path} {
    variable kinds
    variable models
    if {![file readable $path]} {
        fail "no parameter file $path"
    }
    set cards [dict create]
    set current ""
    foreach line [characterize::file_lines $path] {
        set text [string trim $line]
        if {[regexp -nocase {^\.model\s+(\S+)} $text -> name]} {
            set current [string tolower $name]
            if {[dict exists $cards $current]} {
                fail "$path defines model $name twice"
            }
            dict set cards $current ""
        } elseif {$current ne "" && [string index $text 0] eq "+"} {
            dict append cards $current " [string range $text 1 end]"
        } elseif {$text ne "" && [string index $text 0] ne "*"} {
            set current ""
        }
    }

    # Find each limit once on each card
    set limits [dict create]
    foreach {model card} $models {
        if {![dict exists $cards $card]} {
            fail "$path has no model $card"
        }
        foreach {kind name} $kinds {
            set found [regexp -all -inline -nocase "(?:^|\\s)$name\\s*=\\s*(\\S+)" [dict get $cards $card]]
            if {[llength $found] == 0} {
                fail "$path: model $card has no $name"
            }
            if {[llength $found] > 2} {
                fail "$path: model $card sets $name [expr {[llength $found] / 2}] times"
            }
            set value [lindex $found 1]
            if {![string is double -strict $value] || $value <= 0.0} {
                fail "$path: $name of $card is '$value', not a positive number"
            }
            dict set limits $model $kind [expr {double($value)}]
        }
    }
    return $limits
}

# Find each study buffer's instance in the bench deck; returns cell to instance, port nets and netlist
proc soa::instances {body netlists} {
    set instances [dict create]
    foreach {cell prefix} $study::buffers path $netlists {
        set ports [characterize::read_netlist $path $cell]
        set found {}
        foreach line [split $body "\n"] {
            set words [regexp -all -inline {\S+} $line]
            if {[string match -nocase x* [lindex $words 0]] && [lindex $words end] eq $cell} {
                lappend found $words
            }
        }
        if {[llength $found] != 1} {
            fail "the bench deck instantiates $cell [llength $found] times, expected once"
        }
        set words [lindex $found 0]
        set nets [lrange $words 1 end-1]
        if {[llength $nets] != [llength $ports]} {
            fail "the bench deck gives $cell [llength $nets] nets for its [llength $ports] ports $ports"
        }
        set map [dict create]
        foreach port $ports net $nets {
            dict set map $port [string tolower $net]
        }
        dict set instances $cell [dict create instance [string tolower [lindex $words 0]] ports $map netlist $path]
    }
    return $instances
}

# Read the thick-oxide devices of one cell's extracted netlist; returns device to model and terminals
proc soa::read_devices {path cell} {
    characterize::read_netlist $path $cell
    set devices [dict create]
    set number 0
    foreach line [characterize::file_lines $path] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set name [lindex $words 0]
        if {![regexp {^sg13_hv_(nmos|pmos)$} [lindex $words 5] -> model]} {
            fail "$path:$number: device $name is a '[lindex $words 5]', not sg13_hv_nmos or sg13_hv_pmos"
        }
        if {[dict exists $devices $name]} {
            fail "$path:$number: device $name appears twice"
        }
        dict set devices $name [dict create model $model terminals [lrange $words 1 4]]
    }
    if {[dict size $devices] == 0} {
        fail "$path holds no sg13_hv_nmos or sg13_hv_pmos"
    }
    return $devices
}

# Read every buffer's devices with the bench's net at each terminal; returns cell to device to fields
#   Node 0 is VSS at the top; a net inside a buffer is named after its instance.
proc soa::bench_devices {instances} {
    set devices [dict create]
    dict for {cell fields} $instances {
        set instance [dict get $fields instance]
        set ports [dict get $fields ports]
        dict for {name device} [read_devices [dict get $fields netlist] $cell] {
            set nets {}
            foreach terminal [dict get $device terminals] {
                if {[dict exists $ports $terminal]} {
                    lappend nets [dict get $ports $terminal]
                } else {
                    lappend nets [string tolower $instance.$terminal]
                }
            }
            dict set device nets $nets
            dict set devices $cell $name $device
        }
    }
    return $devices
}

# List the bench nets that a device terminal touches, without node 0
proc soa::nets {devices} {
    set nets {}
    dict for {cell named} $devices {
        dict for {name device} $named {
            foreach net [dict get $device nets] {
                if {$net ne "0" && $net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    return $nets
}

# Write the control block that runs the bench and writes the waveforms of the nets
proc soa::control {nets} {
    set vectors {}
    foreach net $nets {
        lappend vectors "v($net)"
    }
    return ".control\nrun\nwrdata waves.txt [join $vectors]\nquit\n.endc\n"
}

# Read one warning line; returns the device's path, the kind, the value and the limit
#   ngspice ends its progress line with a carriage return and no newline, so
#   a warning may follow it on one line; only the text after the last
#   carriage return is read. The line is read with scan, since a regular
#   expression takes a minute over the 300,000 lines of one log, and must
#   come back whole from the parts read.
proc soa::warning {line where} {
    variable kinds
    set text [lindex [split $line "\r"] end]
    set read [scan $text {OSDI(debug) n.%[^:]: PSP103VA: %[^=]=%s has exceeded %[^=]=%s} path kind value limit_name limit]
    if {$read != 5 || "OSDI(debug) n.$path: PSP103VA: $kind=$value has exceeded $limit_name=$limit" ne $text
            || ![string is double -strict $value] || ![string is double -strict $limit]} {
        fail "$where: cannot read '$text'"
    }
    if {![dict exists $kinds $kind]} {
        fail "$where: unknown kind $kind in '$text'"
    }
    if {$limit_name ne "${kind}_max"} {
        fail "$where: a $kind warning compares with $limit_name in '$text'"
    }
    return [list $path $kind [expr {double($value)}] [expr {double($limit)}]]
}

# Find the device of a warning's path, such as xbd.x3.nsg13_hv_pmos; returns its cell, name and model
proc soa::find_device {path where instances devices} {
    set parts [split $path .]
    if {[llength $parts] != 3 || ![regexp {^nsg13_hv_(nmos|pmos)$} [lindex $parts 2] -> model]} {
        fail "$where: cannot read the device path '$path'"
    }
    lassign $parts instance device
    set cell ""
    dict for {name fields} $instances {
        if {[dict get $fields instance] eq $instance} {
            set cell $name
        }
    }
    if {$cell eq ""} {
        fail "$where: instance $instance of '$path' is no study buffer"
    }
    set found ""
    foreach name [dict keys [dict get $devices $cell]] {
        if {[string equal -nocase $name $device]} {
            set found $name
        }
    }
    if {$found eq ""} {
        fail "$where: $cell has no device $device"
    }
    if {[dict get $devices $cell $found model] ne $model} {
        fail "$where: $cell $found is a [dict get $devices $cell $found model], but the warning names sg13_hv_$model"
    }
    return [list $cell $found $model]
}

# Read an ngspice log of the bench line by line; returns its figures, its warnings and their count
#   The warnings are phase to cell to device to kind to a count and the
#   largest absolute value, in the phase operating_point up to ngspice's
#   "Initial Transient Solution" line and transient after it. Each warning's
#   kind and limit must be the kit's for the device's model, and a log with
#   no warning fails, since the switch then did not take effect.
proc soa::read_log {path names instances devices limits} {
    variable errors
    if {![file readable $path]} {
        fail "no ngspice log $path"
    }
    set figures [dict create]
    set tally [dict create operating_point {} transient {}]
    set phase operating_point
    set starts 0
    set total 0
    set number 0
    set handle [open $path r]
    while {[gets $handle line] >= 0} {
        incr number
        if {[string first "has exceeded" $line] < 0} {
            if {[regexp -nocase $errors $line]} {
                close $handle
                fail "ngspice failed ($path:$number): [string trim $line]"
            }
            if {[string trim $line] eq "Initial Transient Solution"} {
                set phase transient
                incr starts
            } elseif {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
                dict set figures [string tolower $name] $value
            }
            continue
        }
        set where "$path:$number"
        if {[catch {
            lassign [warning $line $where] device_path kind value limit
            if {![info exists known($device_path)]} {
                set known($device_path) [find_device $device_path $where $instances $devices]
            }
        } message]} {
            close $handle
            fail $message
        }
        lassign $known($device_path) cell device model
        set kit [dict get $limits $model $kind]
        if {abs($limit - $kit) > 1e-5 * $kit} {
            close $handle
            fail "$where: $cell $device warns of $kind past $limit V, but the kit's limit for $model is $kit V"
        }
        if {[dict exists $tally $phase $cell $device $kind]} {
            lassign [dict get $tally $phase $cell $device $kind] count largest
        } else {
            lassign {0 0.0} count largest
        }
        dict set tally $phase $cell $device $kind [list [expr {$count + 1}] [expr {max($largest, abs($value))}]]
        incr total
    }
    close $handle
    if {$total == 0} {
        fail "$path holds no warning; SWSOA did not take effect"
    }
    if {$starts != 1} {
        fail "$path holds $starts lines 'Initial Transient Solution', expected one between the operating point and the transient"
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$path prints no $name"
        }
        characterize::number [dict get $figures $name] "$path: $name"
    }
    return [list $figures $tally $total]
}

# Add one tally of warnings to another; counts add and the larger value stays
proc soa::merge {tally more} {
    dict for {phase cells} $more {
        dict for {cell named} $cells {
            dict for {device kinds} $named {
                dict for {kind fields} $kinds {
                    lassign $fields count largest
                    if {[dict exists $tally $phase $cell $device $kind]} {
                        lassign [dict get $tally $phase $cell $device $kind] before highest
                        set count [expr {$count + $before}]
                        set largest [expr {max($largest, $highest)}]
                    }
                    dict set tally $phase $cell $device $kind [list $count $largest]
                }
            }
        }
    }
    return $tally
}

# Count a phase's warnings; returns the count, the device kinds that warn and the largest value
proc soa::phase_total {tally phase} {
    set count 0
    set kinds 0
    set largest 0.0
    if {[dict exists $tally $phase]} {
        dict for {cell named} [dict get $tally $phase] {
            dict for {device fields} $named {
                dict for {kind pair} $fields {
                    incr count [lindex $pair 0]
                    incr kinds
                    set largest [expr {max($largest, [lindex $pair 1])}]
                }
            }
        }
    }
    return [list $count $kinds $largest]
}

# Run the bench once in a folder; returns its figures, warnings and count of warnings
#   study::run reads the whole log, which at 3 pF holds some 300,000
#   warnings, so the log is read here one line at a time.
proc soa::run {folder deck names instances devices limits} {
    characterize::write_run $folder $deck
    set status 0
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b job.sp > job.log 2>&1"} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "could not run ngspice in $folder: $message"
        }
        set status [lindex $code 2]
    }
    set log [file join $folder job.log]
    if {[catch {read_log $log $names $instances $devices $limits} result]} {
        if {$status != 0} {
            fail "ngspice exited with status $status ($log): $result"
        }
        fail $result
    }
    if {$status != 0} {
        fail "ngspice exited with status $status ($log)"
    }
    return $result
}

# Read the waveforms that wrdata wrote; returns net to values, with time under the name time
proc soa::read_waves {path nets} {
    set vectors [list time]
    foreach net $nets {
        lappend vectors "v($net)"
    }
    set columns [study::read_waves $path $vectors]
    set waves [dict create time [dict get $columns time]]
    foreach net $nets {
        dict set waves $net [dict get $columns "v($net)"]
    }
    return $waves
}

# Find each device and kind's largest absolute terminal difference over the waveforms
#   The kinds are the differences that the PSP model's check compares, from
#   its terminals in the order d g s b; node 0 stays at 0 V.
proc soa::waveform_largest {waves devices} {
    set points [llength [dict get $waves time]]
    set zero [lrepeat $points 0.0]
    set largest [dict create]
    dict for {cell named} $devices {
        dict for {name device} $named {
            set columns {}
            foreach net [dict get $device nets] {
                if {$net eq "0"} {
                    lappend columns $zero
                } elseif {[dict exists $waves $net]} {
                    lappend columns [dict get $waves $net]
                } else {
                    fail "the waveforms hold no net $net of $cell $name"
                }
            }
            lassign $columns drain gate source bulk
            set high [dict create Vgs 0.0 Vgd 0.0 Vgb 0.0 Vds 0.0 Vdb 0.0 Vsb 0.0]
            foreach d $drain g $gate s $source b $bulk {
                foreach kind {Vgs Vgd Vgb Vds Vdb Vsb} difference [list [expr {$g - $s}] [expr {$g - $d}] \
                        [expr {$g - $b}] [expr {$d - $s}] [expr {$d - $b}] [expr {$s - $b}]] {
                    if {abs($difference) > [dict get $high $kind]} {
                        dict set high $kind [expr {abs($difference)}]
                    }
                }
            }
            dict set largest $cell $name $high
        }
    }
    return $largest
}

# Compare the warnings with the waveforms' largest differences; returns the lines of the check
#   A device and kind past its limit by more than the margin must warn in
#   the transient, and its largest warning there must lie within the
#   tolerance of the waveform's. One that warns while its waveform stays
#   within its limit is listed, in either phase: the model also warns at
#   Newton iterates that overshoot. One that passes its limit by less than
#   the margin is not judged.
proc soa::agreement {largest tally devices limits} {
    variable margin
    variable tolerance
    variable kinds
    set checked 0
    set worst 0.0
    set worst_name ""
    set overshoots {}
    set unjudged {}
    dict for {cell named} $devices {
        dict for {name device} $named {
            set model [dict get $device model]
            foreach {kind limit_name} $kinds {
                set limit [dict get $limits $model $kind]
                if {![dict exists $largest $cell $name $kind]} {
                    fail "no waveform largest of $kind for $cell $name"
                }
                set wave [dict get $largest $cell $name $kind]
                set label "$cell $name $kind"
                set warned {}
                foreach phase {transient operating_point} {
                    if {[dict exists $tally $phase $cell $name $kind]} {
                        dict set warned $phase [dict get $tally $phase $cell $name $kind]
                    }
                }
                if {$wave > $limit + $margin} {
                    if {![dict exists $warned transient]} {
                        fail [format "%s: the waveform reaches %.4f V, past the limit of %g V by more than %g V, but the model never warned in the transient" \
                            $label $wave $limit $margin]
                    }
                    set value [lindex [dict get $warned transient] 1]
                    set difference [expr {$value - $wave}]
                    if {abs($difference) > $tolerance} {
                        fail [format "%s: the largest warning in the transient is %.4f V and the waveform's largest %.4f V, %+.4f V apart (tolerance %g V)" \
                            $label $value $wave $difference $tolerance]
                    }
                    if {abs($difference) >= abs($worst)} {
                        set worst $difference
                        set worst_name $label
                    }
                    incr checked
                } elseif {$wave <= $limit && [dict size $warned] > 0} {
                    set parts {}
                    dict for {phase pair} $warned {
                        lassign $pair count value
                        lappend parts [format "%d in the %s up to %.4f V" $count [string map {_ " "} $phase] $value]
                    }
                    lappend overshoots [format "%s: %s; waveform's largest %.4f V, limit %g V" $label [join $parts {, }] $wave $limit]
                } elseif {$wave > $limit} {
                    lappend unjudged [format "%s: waveform's largest %.4f V, within %g V past the limit of %g V" \
                        $label $wave $margin $limit]
                }
            }
        }
    }
    if {$checked == 0} {
        fail "no device passes a limit by more than $margin V in the waveforms, so nothing was compared"
    }
    set lines [list [format "%d device kinds pass their limit by more than %g V and all warn in the transient" $checked $margin]]
    lappend lines [format "Largest warning against the waveform's largest: at most %+.4f V apart (%s), tolerance %g V" \
        $worst $worst_name $tolerance]
    if {[llength $overshoots] == 0} {
        lappend lines "No device kind warns while its waveform stays within its limit"
    } else {
        lappend lines "[llength $overshoots] device kinds warn while the waveform stays within the limit, at Newton iterates:"
        foreach line $overshoots {
            lappend lines "  $line"
        }
    }
    foreach line $unjudged {
        lappend lines "Not judged, $line"
    }
    return $lines
}

# List one corner's transient counts as rows of buffer, device, model, terminals and each kind
#   Each kind's cell holds the count and the largest value warned, or - for none.
proc soa::rows {tally devices} {
    variable kinds
    set counts {}
    if {[dict exists $tally transient]} {
        set counts [dict get $tally transient]
    }
    set rows {}
    dict for {cell named} $devices {
        foreach name [lsort -dictionary [dict keys $named]] {
            set device [dict get $named $name]
            set row [list $cell $name [dict get $device model] [dict get $device terminals]]
            foreach {kind limit_name} $kinds {
                if {[dict exists $counts $cell $name $kind]} {
                    lassign [dict get $counts $cell $name $kind] count largest
                    lappend row [format "%d (%.3f)" $count $largest]
                } else {
                    lappend row -
                }
            }
            lappend rows $row
        }
    }
    return $rows
}

# Write one corner's counts as a text table
proc soa::table {title tally devices} {
    variable kinds
    set header [format "%-9s %-6s %-5s %-22s" buffer device model "terminals (d g s b)"]
    foreach {kind limit_name} $kinds {
        append header [format " %15s" $kind]
    }
    set text "$title\n$header\n"
    foreach row [rows $tally $devices] {
        set line [format "%-9s %-6s %-5s %-22s" {*}[lrange $row 0 2] [join [lindex $row 3]]]
        foreach cell [lrange $row 4 end] {
            append line [format " %15s" $cell]
        }
        append text "$line\n"
    }
    return $text
}

# Write one corner's counts as a list-table for the study page
proc soa::rst_table {caption tally devices} {
    variable kinds
    set header {Buffer Device Model "Drain, gate, source, bulk"}
    foreach {kind limit_name} $kinds {
        lappend header $kind
    }
    set rows {}
    foreach row [rows $tally $devices] {
        lappend rows [lreplace $row 3 3 [join [lindex $row 3] ", "]]
    }
    return [study::list_table $caption $header $rows]
}

# Run both corners at every load, check one point against the waveforms, and write the report
proc soa::main {arguments} {
    variable root
    variable corners
    variable loads
    variable kinds
    variable models
    variable check_corner
    variable check_load_pf
    variable figure
    set options [dict create -config [file join $root signoff flank.toml] -work [file join $root build study soa] \
        -out [file join $root build study soa.txt] -rst ""]
    set options [study::script_options $options $arguments "soa.tcl ?-config FILE? ?-work DIR? ?-out FILE? ?-rst FILE?" ngspice]
    set work [dict get $options -work]
    set config [dict get $options -config]

    # Read the limits, the buffers' devices and their nets
    set limits_file [limits_path]
    set limits [read_limits $limits_file]
    set text "Limits (V) from $limits_file\n"
    puts "soa: limits (V) from $limits_file"
    foreach {model card} $models {
        set line [format "%-5s %-19s" $model $card]
        foreach {kind limit_name} $kinds {
            append line [format " %s %g" $kind [dict get $limits $model $kind]]
        }
        append text "$line\n"
        puts "soa: $line"
    }
    set body [study::bench_body [file join $root study edges.sp]]
    set netlists [study::netlists]
    set instances [instances $body $netlists]
    set devices [bench_devices $instances]
    set nets [nets $devices]
    set control [control $nets]
    puts "soa: waveforms of [join $nets {, }]"
    flush stdout

    # Run each corner at each load and add up the warnings
    set rst ".. Generated by study/soa.tcl from its runs of study/edges.sp with SWSOA=1. Do not edit.\n\n"
    foreach name $corners {
        set point [study::corner $config $name]
        set tally [dict create]
        foreach load $loads {
            set deck [study::deck_text "edges at $load pF with the SOA check" $point $netlists $body \
                [list cload_pf $load swsoa 1] $control]
            set folder [file join $work $name ${load}pF]
            puts "soa: running study/edges.sp at $name, $load pF"
            flush stdout
            lassign [run $folder $deck [list $figure] $instances $devices $limits] figures more total
            lassign [phase_total $more operating_point] searched
            puts "soa: $name, $load pF: $total warnings, [expr {$total - $searched}] in the transient"
            flush stdout
            set tally [merge $tally $more]
            if {$name eq $check_corner && $load == $check_load_pf} {
                set check_tally $more
                set check_folder $folder
            }
        }
        lassign [phase_total $tally transient] count
        lassign [phase_total $tally operating_point] searched searched_kinds largest
        append text "\n" [table [format "Corner %s, %g V, %g C: %d warnings in the transients at %s pF, count (largest |V|) per kind" \
            $name [dict get $point vdd] [dict get $point temp] $count [join $loads {, }]] $tally $devices]
        append text [format "Left out: %d warnings on %d device kinds in the operating point searches, up to %.4f V, at Newton iterates\n" \
            $searched $searched_kinds $largest]
        append rst [rst_table [format "SOA warnings at %s, %g V and %g C over the transients at %s pF, count (largest V) per kind" \
            $name [dict get $point vdd] [dict get $point temp] [join $loads {, }]] $tally $devices]
    }
    if {![info exists check_tally]} {
        fail "the runs hold no point at $check_corner, $check_load_pf pF for the waveform check"
    }

    # Check one point against its waveforms
    puts "soa: checking $check_corner, $check_load_pf pF against its waveforms"
    flush stdout
    set waves [read_waves [file join $check_folder waves.txt] $nets]
    set lines [agreement [waveform_largest $waves $devices] $check_tally $devices $limits]
    append text "\nWarnings at $check_corner, $check_load_pf pF against the largest terminal differences of the waveforms\n"
    append text "[join $lines "\n"]\n"
    set path [dict get $options -out]
    characterize::write_file $path $text
    puts -nonewline $text
    puts "soa: wrote $path"
    if {[dict get $options -rst] ne ""} {
        characterize::write_file [dict get $options -rst] [string trimright $rst]\n
        puts "soa: wrote [dict get $options -rst]"
    }
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {soa::main $::argv} message]} {
        puts stderr "soa: error: $message"
        exit 1
    }
}
