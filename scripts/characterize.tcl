# FLANK characteriser

namespace eval characterize {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Input slews of every table (ns, from 20 to 80 percent of the swing)
    variable slews {0.02 0.1 0.4 1.2 3.0}

    # Thresholds (percent of the swing)
    variable delay_pct 50
    variable lower_pct 20
    variable upper_pct 80

    # Transient limits, all counts or shares
    variable steps 500
    variable doublings 3
    variable settle_share 0.02
    variable start_ns 0.05
    variable settle_ohm 60e3

    # Input slew of the side-state log (ns); its load is the middle one of the cell's loads
    variable side_state_slew 0.4

    # Bend detection
    variable bend_limit 0.02
    variable bend_points 2

    # Transients in one ngspice run at most
    variable chunk_points 25

    # Simulator settings of every transient
    variable transient_options ".option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17"

    # A SPICE number: mantissa, exponent and scale suffix
    variable spice_number {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$}

    # Run state
    variable queue {}
    variable free {}
    variable running 0
    variable failure ""
    variable finished 0
    variable results
    variable counts
    variable clock
    variable pending
    variable plan
}

# Stop with a message
proc characterize::fail {message} {
    error $message {} [list FLANK $message]
}

# Read a number or fail naming where it came from
proc characterize::number {text where} {
    if {![string is double -strict $text]} {
        fail "$where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Read a SPICE number with an optional scale suffix, or fail naming where it came from
proc characterize::spice_value {text where} {
    variable spice_number
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase $spice_number $text -> mantissa suffix]} {
        fail "$where: '$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {double($mantissa) * $scale}]
}

# Read a whole file as a list of lines
proc characterize::file_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split $text "\n"]
}

# Read the corners of a signoff configuration
#   Only the [[corner]] tables are read; each line in them must be key = value.
proc characterize::read_corners {path} {
    if {![file readable $path]} {
        fail "no configuration $path"
    }
    set lines [file_lines $path]
    set corners {}
    set inside 0
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} {
            continue
        }
        if {[string match {\[*} $text]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$text eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            fail "$path:$number: cannot read '$text'"
        }
        dict set current $key [string trim $value {"}]
    }
    if {$inside} {
        lappend corners $current
    }
    if {[llength $corners] == 0} {
        fail "$path names no corner"
    }
    set checked {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "$path: a corner has no $key"
            }
        }
        dict set corner vdd [number [dict get $corner vdd] "$path: vdd"]
        dict set corner temp [number [dict get $corner temp] "$path: temp"]
        lappend checked $corner
    }
    return $checked
}

# Name a corner's Liberty file
proc characterize::library_name {corner} {
    set volts [string map {. p} [format %.2f [dict get $corner vdd]]]
    set temp [expr {round([dict get $corner temp])}]
    set degrees [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    return "flank_hv_[dict get $corner name]_${volts}V_${degrees}C"
}

# Write the kit's corner libraries as signoff loads them
proc characterize::model_lines {corner} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    if {![file isdirectory $models]} {
        fail "no ihp-sg13g2 models in $models"
    }
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    set hbt [expr {[dict exists $corner hbt] ? [dict get $corner hbt] : "typ"}]
    return [join [list \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".lib $models/cornerRES.lib res_$res" \
        ".lib $models/cornerCAP.lib cap_$cap" \
        ".lib $models/cornerHBT.lib hbt_$hbt" \
        ".lib $models/cornerDIO.lib dio_$process" \
        ".include $models/sg13g2_bondpad.lib"] "\n"]
}

# Write the ngspice start file of a worker folder
proc characterize::spiceinit {} {
    global env
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\nset ng_nomodcheck\nset wr_singlescale\nset wr_vecnames\n"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        append text "osdi $osdi/$model.osdi\n"
    }
    return $text
}

# Read the cell table
proc characterize::read_cells {path} {
    if {![file readable $path]} {
        fail "no cell table $path"
    }
    set cells {}
    set handle [open $path r]
    set number 0
    foreach line [split [read $handle] "\n"] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string match "#*" $text]} {
            continue
        }
        if {[catch {lrange $text 0 end} words] || [lindex $words 0] ne "cell" \
                || [llength $words] % 2 != 0} {
            close $handle
            fail "$path:$number: cannot read '$text'"
        }
        set cell [dict create name [lindex $words 1] kind logic function {} loads {}]
        foreach {option value} [lrange $words 2 end] {
            switch -- $option {
                -kind { dict set cell kind $value }
                -function { dict set cell function $value }
                -loads { dict set cell loads $value }
                default {
                    close $handle
                    fail "$path:$number: unknown option $option"
                }
            }
        }
        if {[dict get $cell kind] eq "logic" && [catch {check_logic $cell} message]} {
            close $handle
            fail "$path:$number: $message"
        }
        lappend cells $cell
    }
    close $handle
    return $cells
}

# Check a logic cell's function and loads
#   A tie cell, whose functions name no input, has no arc and so no loads.
#   Any other cell needs an odd count of loads, because the side-state log
#   reads its tables at the middle load.
proc characterize::check_logic {cell} {
    set name [dict get $cell name]
    set loads [dict get $cell loads]
    if {[dict size [dict get $cell function]] == 0} {
        fail "logic cell $name needs -function"
    }
    if {[tie_cell $cell]} {
        dict for {output function} [dict get $cell function] {
            if {[string trim $function] ni {0 1}} {
                fail "tie cell $name: function '$function' of $output names no input and is neither 0 nor 1"
            }
        }
        if {[llength $loads] > 0} {
            fail "tie cell $name has no arc, so it takes no -loads"
        }
        return
    }
    if {[llength $loads] < 3 || [llength $loads] % 2 == 0} {
        fail "logic cell $name needs -loads with an odd count of 3 or more, so that one is the middle load"
    }
    foreach load $loads {
        number $load "$name: load"
    }
}

# Tell whether a logic cell is a tie cell, whose functions name no input
proc characterize::tie_cell {cell} {
    dict for {output function} [dict get $cell function] {
        if {[regexp {[A-Za-z_]} $function]} {
            return 0
        }
    }
    return 1
}

# Read a cell's area from its LEF
proc characterize::lef_area {path} {
    if {![file readable $path]} {
        fail "no LEF $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        fail "$path has no SIZE"
    }
    return [expr {[number $width "$path: width"] * [number $height "$path: height"]}]
}

# Read an extracted netlist and return its ports
#   Every line must be a comment, the subcircuit's bounds, or a device whose
#   parameters are key=value and whose capacitor or resistor value is a number.
proc characterize::read_netlist {path cell} {
    if {![file readable $path]} {
        fail "no netlist $path; run signoff extract first"
    }
    set lines [file_lines $path]
    set ports ""
    set ended 0
    set devices 0
    set number 0
    variable spice_number
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        set where "$path:$number"
        if {$first eq ".subckt"} {
            if {[lindex $words 1] ne $cell} {
                fail "$where: subcircuit [lindex $words 1], expected $cell"
            }
            set ports [lrange $words 2 end]
            continue
        }
        if {$first eq ".ends"} {
            set ended 1
            continue
        }
        if {$ports eq "" || $ended} {
            fail "$where: '$text' lies outside the subcircuit"
        }
        switch -regexp -- $first {
            {^[cr]} {
                if {[llength $words] != 4 || ![regexp -nocase $spice_number [lindex $words 3]]} {
                    fail "$where: cannot read '$text'"
                }
            }
            {^[xmdq]} {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        lassign [split $word =] key value
                        if {$key eq "" || ![regexp -nocase $spice_number $value]} {
                            fail "$where: cannot read parameter '$word'"
                        }
                    } else {
                        lappend nodes $word
                    }
                }
                if {[llength $nodes] < 3} {
                    fail "$where: cannot read '$text'"
                }
            }
            default {
                fail "$where: cannot read '$text'"
            }
        }
        incr devices
    }
    if {$ports eq "" || !$ended} {
        fail "$path holds no whole subcircuit $cell"
    }
    if {$devices == 0} {
        fail "$path holds no device"
    }
    return $ports
}

# Turn a Liberty function into a Tcl expression over the inputs
proc characterize::expression {function inputs} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()'*+]|\S} $function]
    set result ""
    set previous ""
    foreach token $tokens {
        set operand [expr {[lsearch -exact $inputs $token] >= 0 || $token in {0 1 ( !}}]
        if {$operand && ($previous in {operand )})} {
            append result " && "
        }
        switch -regexp -- $token {
            {^[&*]$} { append result " && "; set previous operator }
            {^[|+]$} { append result " || "; set previous operator }
            {^\^$} { append result " ^ "; set previous operator }
            {^!$} { append result "!"; set previous operator }
            {^\($} { append result "("; set previous operator }
            {^\)$} { append result ")"; set previous ")" }
            {^[01]$} { append result $token; set previous operand }
            default {
                if {[lsearch -exact $inputs $token] < 0} {
                    fail "function '$function' names '$token', which is no input"
                }
                append result "\$value($token)"
                set previous operand
            }
        }
    }
    return $result
}

# Evaluate a function for one input assignment
proc characterize::evaluate {tcl_expression assignment} {
    array set value $assignment
    return [expr "($tcl_expression) ? 1 : 0"]
}

# List every assignment of the inputs, first input most significant
proc characterize::assignments {inputs} {
    set count [llength $inputs]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set assignment {}
        for {set bit 0} {$bit < $count} {incr bit} {
            lappend assignment [lindex $inputs $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $assignment
    }
    return $result
}

# Find every arc and the side states in which its input moves the output
proc characterize::arcs {inputs output tcl_expression} {
    set arcs {}
    foreach input $inputs {
        set sides [lsearch -all -inline -not -exact $inputs $input]
        set states {}
        set senses {}
        foreach side [assignments $sides] {
            set low [evaluate $tcl_expression [concat $side [list $input 0]]]
            set high [evaluate $tcl_expression [concat $side [list $input 1]]]
            if {$low != $high} {
                lappend states $side
                lappend senses [expr {$high > $low ? "positive_unate" : "negative_unate"}]
            }
        }
        if {[llength $states] == 0} {
            continue
        }
        set senses [lsort -unique $senses]
        set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        lappend arcs [dict create output $output input $input sense $sense states $states]
    }
    return $arcs
}

# Give the full length of the straight input ramp for a table slew
proc characterize::ramp {slew} {
    variable lower_pct
    variable upper_pct
    return [expr {$slew * 100.0 / ($upper_pct - $lower_pct)}]
}

# Guess a transient's length from its slew and load (ns, pF)
proc characterize::window {slew load} {
    variable start_ns
    variable settle_ohm
    set ramp [ramp $slew]
    return [expr {$start_ns + 2.0 * $ramp + 0.2 + $settle_ohm * $load * 1e-3}]
}

# Decide what follows a transient: done, a doubled window, or failure
proc characterize::next_window {settled window attempt} {
    variable doublings
    if {$settled} {
        return done
    }
    if {$attempt >= $doublings} {
        fail "the output did not settle within $doublings doublings of the window ([format %.4g $window] ns)"
    }
    return [expr {2.0 * $window}]
}

# Write the transient line of a window (ns) with the fixed step count
proc characterize::tran_line {window} {
    variable steps
    set step [expr {$window / $steps}]
    return [format "tran %.6gn %.6gn 0 %.6gn" $step $window $step]
}

# Find where a waveform crosses a level in one direction after a time
proc characterize::crossing {times values level direction after} {
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 < $after} {
            continue
        }
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level)
                || ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times [expr {$index - 1}]]
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return ""
}

# Integrate a waveform over time with the trapezoid rule
proc characterize::integral {times values} {
    set sum 0.0
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($time - $last_time) * ($value + $last_value)}]
        set last_time $time
        set last_value $value
    }
    return $sum
}

# Read the time, input, output, supply current and input current that wrdata wrote
proc characterize::read_columns {path} {
    set names {input output supply source}
    if {![file readable $path]} {
        fail "ngspice wrote no $path"
    }
    set handle [open $path r]
    set header [gets $handle]
    set data [read $handle]
    close $handle
    set width [expr {[llength $names] + 1}]
    if {[llength [regexp -all -inline {\S+} $header]] != $width} {
        fail "$path: header '$header' does not hold [llength $names] vectors"
    }
    if {![regexp {^[-+0-9.eE\s]*$} $data]} {
        fail "$path holds a value that is not a number"
    }
    set words $data
    if {[llength $words] % $width != 0} {
        fail "$path: [llength $words] values do not fill rows of $width"
    }
    set times {}
    set input {}
    set output {}
    set supply {}
    set source {}
    foreach {time_value input_value output_value supply_value source_value} $words {
        lappend times $time_value
        lappend input $input_value
        lappend output $output_value
        lappend supply $supply_value
        lappend source $source_value
    }
    set columns [list $times $input $output $supply $source]
    if {[llength [lindex $columns 0]] < 10} {
        fail "$path holds too few time points"
    }
    return $columns
}

# Measure one transient: delay, output slew, supply energy and input charge (SI units)
proc characterize::measure {columns vdd input_edge output_edge start ramp} {
    variable delay_pct
    variable lower_pct
    variable upper_pct
    variable settle_share
    lassign $columns times input output supply source
    set final [expr {$output_edge eq "rise" ? $vdd : 0.0}]
    set settled [expr {abs([lindex $output end] - $final) <= $settle_share * $vdd}]
    set middle [crossing $times $output [expr {$vdd * $delay_pct / 100.0}] $output_edge $start]
    set low [crossing $times $output [expr {$vdd * $lower_pct / 100.0}] $output_edge $start]
    set high [crossing $times $output [expr {$vdd * $upper_pct / 100.0}] $output_edge $start]
    if {!$settled || $middle eq "" || $low eq "" || $high eq ""} {
        return [dict create settled 0]
    }
    set input_middle [expr {$start + $ramp * $delay_pct / 100.0}]
    return [dict create settled 1 \
        delay [expr {$middle - $input_middle}] \
        slew [expr {abs($high - $low)}] \
        energy [expr {-$vdd * [integral $times $supply]}] \
        charge [expr {-[integral $times $source]}] \
        window [expr {[lindex $times end] - [lindex $times 0]}]]
}

# Find the intervals of one axis where the values bend
#   A parabola through three neighbouring points departs from the chord of an
#   interval by a quarter of its second difference times the interval squared;
#   an interval where that exceeds the limit, as a share of the value, is split.
proc characterize::bends {positions values limit} {
    set result {}
    set count [llength $positions]
    for {set index 1} {$index < $count - 1} {incr index} {
        lassign [lrange $positions [expr {$index - 1}] [expr {$index + 1}]] x0 x1 x2
        lassign [lrange $values [expr {$index - 1}] [expr {$index + 1}]] y0 y1 y2
        set left [expr {($y1 - $y0) / ($x1 - $x0)}]
        set right [expr {($y2 - $y1) / ($x2 - $x1)}]
        set curvature [expr {abs($right - $left) / ($x2 - $x0)}]
        foreach {a b} [list $x0 $x1 $x1 $x2] interval [list [expr {$index - 1}] $index] {
            set departure [expr {$curvature * ($b - $a) * ($b - $a) / 4.0}]
            set reference [expr {max(abs($y0), abs($y1), abs($y2))}]
            if {$reference > 0 && $departure / $reference > $limit} {
                lappend result [list $interval [expr {$departure / $reference}]]
            }
        }
    }
    return $result
}

# Pick the points to add on one axis from its bent intervals, the worst first
proc characterize::added_points {positions bent} {
    variable bend_points
    set worst [dict create]
    foreach item $bent {
        lassign $item interval share
        if {![dict exists $worst $interval] || [dict get $worst $interval] < $share} {
            dict set worst $interval $share
        }
    }
    set ranked [lsort -real -decreasing -stride 2 -index 1 $worst]
    set points {}
    foreach {interval share} [lrange $ranked 0 [expr {2 * $bend_points - 1}]] {
        set a [lindex $positions $interval]
        set b [lindex $positions [expr {$interval + 1}]]
        lappend points [expr {double([format %.4g [expr {($a + $b) / 2.0}]])}]
    }
    return [lsort -real $points]
}

# Take the slowest side state at every point of a table
proc characterize::slowest {tables} {
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set rows {}
        foreach row_a $result row_b $table {
            set row {}
            foreach a $row_a b $row_b {
                lappend row [expr {max($a, $b)}]
            }
            lappend rows $row
        }
        set result $rows
    }
    return $result
}

# Average tables point by point
proc characterize::mean_table {tables} {
    set count [llength $tables]
    set result {}
    foreach row [lindex $tables 0] {
        lappend result [lrepeat [llength $row] 0.0]
    }
    foreach table $tables {
        set r 0
        foreach row $table {
            set c 0
            foreach value $row {
                lset result $r $c [expr {[lindex $result $r $c] + $value / $count}]
                incr c
            }
            incr r
        }
    }
    return $result
}

# Write the input ramp of one point
proc characterize::pwl {job slew} {
    variable start_ns
    set vdd [dict get $job corner vdd]
    set from [expr {[dict get $job edge] eq "rise" ? 0 : $vdd}]
    set to [expr {$vdd - $from}]
    return [format "0 %s %.6gn %s %.6gn %s" $from $start_ns $from [expr {$start_ns + [ramp $slew]}] $to]
}

# Write a deck's title, models, cell and supplies
proc characterize::deck_head {job title} {
    set corner [dict get $job corner]
    set cell [dict get $job cell]
    set text "* [dict get $cell name] $title, [dict get $corner name]\n"
    append text "[model_lines $corner]\n.temp [dict get $corner temp]\n"
    append text ".include [dict get $cell netlist]\n"
    append text "xdut [join [dict get $cell ports]] [dict get $cell name]\n"
    append text "vvdd VDD 0 [dict get $corner vdd]\nvvss VSS 0 0\n"
    return $text
}

# Write a transient deck for a list of points of one arc, side state and edge
proc characterize::transient_deck {job} {
    variable transient_options
    set vdd [dict get $job corner vdd]
    set input [dict get $job input]
    set output [dict get $job output]
    set text [deck_head $job "$input to $output, [dict get $job edge] input"]
    foreach {side level} [dict get $job state] {
        append text "v$side $side 0 [expr {$level ? $vdd : 0}]\n"
    }
    append text "vin $input 0 pwl([pwl $job [lindex [dict get $job points] 0 0]])\n"
    append text "cload $output 0 1f\n"
    append text "$transient_options\n.control\n"
    set index 0
    foreach point [dict get $job points] {
        lassign $point slew load window
        append text "alter @vin\[pwl\] = \[ [pwl $job $slew] \]\n"
        append text "alter cload = [format %.6g [expr {$load * 1e-12}]]\n"
        append text "[tran_line $window]\n"
        append text "wrdata point$index.txt v($input) v($output) i(vvdd) i(vin)\n"
        append text "destroy all\n"
        incr index
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Write an operating-point deck for every input state of a cell
proc characterize::leakage_deck {job} {
    set vdd [dict get $job corner vdd]
    set cell [dict get $job cell]
    set text [deck_head $job leakage]
    foreach input [dict get $cell inputs] {
        append text "v$input $input 0 0\n"
    }
    append text ".option reltol=1e-4 abstol=1e-15\n.control\n"
    set index 0
    foreach state [dict get $job states] {
        foreach {input level} $state {
            append text "alter v$input dc = [expr {$level ? $vdd : 0}]\n"
        }
        append text "op\nlet state$index = i(vvdd)\nprint state$index\n"
        incr index
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Check an ngspice log for errors
proc characterize::check_log {path status} {
    set text ""
    if {[file readable $path]} {
        set handle [open $path r]
        set text [read $handle]
        close $handle
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|\serror:|timestep too small|singular matrix|no such vector|is not available} $line]} {
            fail "ngspice failed ($path): [string trim $line]"
        }
    }
    if {$status != 0} {
        fail "ngspice exited with status $status ($path)"
    }
    return $text
}

# Write the start file and the deck of one run folder
proc characterize::write_run {folder deck} {
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts -nonewline $handle [spiceinit]
    close $handle
    set handle [open [file join $folder job.sp] w]
    puts -nonewline $handle $deck
    close $handle
}

# Write a whole file through a temporary one, so a failed run leaves no half file
proc characterize::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.tmp $path
}

# Run ngspice on job.sp in a folder; returns its checked log
proc characterize::run_ngspice {folder} {
    set status 0
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b job.sp > job.log 2>&1"} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "could not run ngspice in $folder: $message"
        }
        set status [lindex $code 2]
    }
    return [check_log [file join $folder job.log] $status]
}

# Run ngspice in a folder and read the figures it printed in values.txt
proc characterize::run_values {folder names} {
    run_ngspice $folder
    return [read_values [file join $folder values.txt] $names]
}

# Read the figures of a values file that ngspice printed
#   Every line must be a named figure, and every figure must be there.
proc characterize::read_values {path names} {
    if {![file readable $path]} {
        fail "ngspice wrote no $path"
    }
    set lines [file_lines $path]
    set values [dict create]
    foreach line $lines {
        set text [string trim $line]
        if {$text eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $text -> name value] || $name ni $names} {
            fail "$path: cannot read '$text'"
        }
        dict set values $name [number $value "$path: $name"]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$path holds no value of $name"
        }
    }
    return $values
}

# Start the next jobs on free workers
proc characterize::dispatch {} {
    variable queue
    variable free
    variable running
    variable finished
    variable failure
    if {$failure ne ""} {
        if {$running == 0} {
            set finished 1
        }
        return
    }
    while {[llength $queue] > 0 && [llength $free] > 0} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set folder [lindex $free 0]
        set free [lrange $free 1 end]
        foreach old [glob -nocomplain -directory $folder point*.txt job.*] {
            file delete $old
        }
        set text [expr {[dict get $job kind] eq "leakage" ? [leakage_deck $job] : [transient_deck $job]}]
        set handle [open [file join $folder job.sp] w]
        puts -nonewline $handle $text
        close $handle
        set pipe [open |[list sh -c "cd '$folder' && exec ngspice -b job.sp > job.log 2>&1"] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list characterize::collect $pipe $folder $job [clock milliseconds]]
        incr running
    }
    if {$running == 0 && [llength $queue] == 0} {
        set finished 1
    }
}

# Read a finished job's results
proc characterize::collect {pipe folder job started} {
    variable running
    variable free
    variable failure
    variable clock
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    incr running -1
    lappend free $folder
    set key [list [dict get $job cell name] [dict get $job corner name]]
    dict incr clock $key [expr {[clock milliseconds] - $started}]
    if {$failure eq "" && [catch {finish_job $folder $job $status} message]} {
        set failure "[dict get $job cell name] at [dict get $job corner name]: $message"
        puts "characterize: error: $failure"
    } elseif {$failure eq ""} {
        puts "characterize: [join $key { at }]: [job_label $job] done"
    }
    flush stdout
    dispatch
}

# Describe a job for the progress lines
proc characterize::job_label {job} {
    if {[dict get $job kind] eq "leakage"} {
        return "[llength [dict get $job states]] operating points"
    }
    set state [condition [dict get $job state]]
    set side [expr {$state eq "" ? "" : " when $state"}]
    return "[dict get $job output] from [dict get $job input] [dict get $job edge]$side, [llength [dict get $job points]] transients"
}

# Store a job's figures and queue what follows
proc characterize::finish_job {folder job status} {
    variable start_ns
    variable results
    variable counts
    variable pending
    variable queue
    set log [check_log [file join $folder job.log] $status]
    set cell [dict get $job cell]
    set corner [dict get $job corner]
    set key [list [dict get $cell name] [dict get $corner name]]
    set vdd [dict get $corner vdd]

    # Read the leakage of each state
    if {[dict get $job kind] eq "leakage"} {
        set index 0
        foreach state [dict get $job states] {
            if {![regexp "state$index = (\\S+)" $log -> current]} {
                fail "no operating point for state $index in [file join $folder job.log]"
            }
            dict set results $key leakage $state [expr {-$vdd * [number $current leakage]}]
            incr index
        }
        tally $key operating [llength [dict get $job states]]
        return [settle $key]
    }

    # Measure each transient and retry the unsettled ones
    set output_edge [dict get $job output_edge]
    set arc [list [dict get $job output] [dict get $job input] [dict get $job state] [dict get $job edge]]
    set retries {}
    set index 0
    foreach point [dict get $job points] {
        lassign $point slew load window attempt
        set columns [read_columns [file join $folder point$index.txt]]
        tally $key transients 1
        set figures [measure $columns $vdd [dict get $job edge] $output_edge \
            [expr {$start_ns * 1e-9}] [expr {[ramp $slew] * 1e-9}]]
        set next [next_window [dict get $figures settled] $window $attempt]
        if {$next ne "done"} {
            puts "characterize: [join $key { at }]: output unsettled at $slew ns, $load pF; window [format %.4g $next] ns"
            lappend retries [list $slew $load $next [expr {$attempt + 1}]]
        } else {
            dict set results $key transient $arc [list $slew $load] $figures
        }
        incr index
    }
    if {[llength $retries] > 0} {
        lappend queue [dict replace $job points $retries]
        dict incr pending $key
    }
    return [settle $key]
}

# Add to one of a cell's run counts
proc characterize::tally {key field amount} {
    variable counts
    dict set counts $key $field [expr {[dict get $counts $key $field] + $amount}]
}

# Count down a cell's open jobs and refine or close its tables when none is left
proc characterize::settle {key} {
    variable pending
    variable plan
    dict incr pending $key -1
    if {[dict get $pending $key] > 0} {
        return
    }
    if {[dict get $plan $key phase] eq "grid"} {
        refine $key
    }
}

# Queue the jobs of a cell at one corner over a grid
proc characterize::queue_grid {key slews loads} {
    variable chunk_points
    variable plan
    variable queue
    variable pending
    set cell [dict get $plan $key cell]
    set corner [dict get $plan $key corner]
    foreach arc [dict get $plan $key arcs] {
        foreach state [dict get $arc states] {
            foreach edge {rise fall} {
                set assignment [concat $state [list [dict get $arc input] [expr {$edge eq "rise"}]]]
                set level [evaluate [dict get $cell expression [dict get $arc output]] $assignment]
                set output_edge [expr {$level ? "rise" : "fall"}]
                set points {}
                foreach slew $slews {
                    foreach load $loads {
                        lappend points [list $slew $load [window $slew $load] 0]
                    }
                }
                for {set first 0} {$first < [llength $points]} {incr first $chunk_points} {
                    lappend queue [dict create kind transient cell $cell corner $corner \
                        output [dict get $arc output] input [dict get $arc input] state $state \
                        edge $edge output_edge $output_edge \
                        points [lrange $points $first [expr {$first + $chunk_points - 1}]]]
                    dict incr pending $key
                }
            }
        }
    }
}

# Add points where the tables bend, once
proc characterize::refine {key} {
    variable plan
    variable bend_limit
    dict set plan $key phase refine
    set slews [dict get $plan $key slews]
    set loads [dict get $plan $key loads]
    set bent_slews {}
    set bent_loads {}
    foreach table [tables $key $slews $loads] {
        foreach name {delay slew} {
            set values [dict get $table $name]
            foreach row $values {
                lappend bent_loads {*}[bends $loads $row $bend_limit]
            }
            for {set column 0} {$column < [llength $loads]} {incr column} {
                set line {}
                foreach row $values {
                    lappend line [lindex $row $column]
                }
                lappend bent_slews {*}[bends $slews $line $bend_limit]
            }
        }
    }
    set new_slews [added_points $slews $bent_slews]
    set new_loads [added_points $loads $bent_loads]
    set all_slews [lsort -real -unique [concat $slews $new_slews]]
    set all_loads [lsort -real -unique [concat $loads $new_loads]]
    dict set plan $key slews $all_slews
    dict set plan $key loads $all_loads
    puts "characterize: [join $key { at }]: bends add slews {$new_slews} and loads {$new_loads}"
    if {[llength $new_slews] + [llength $new_loads] == 0} {
        return
    }

    # Simulate the new rows over every load and the new columns over the old slews
    queue_grid $key $new_slews $all_loads
    queue_grid $key $slews $new_loads
}

# Gather a cell's tables at one corner, the slowest side state at each point
proc characterize::tables {key slews loads} {
    variable plan
    variable results
    set cell [dict get $plan $key cell]
    set result {}
    foreach arc [dict get $plan $key arcs] {
        foreach output_edge {rise fall} {
            set delays {}
            set slew_tables {}
            set energies {}
            foreach state [dict get $arc states] {
                foreach edge {rise fall} {
                    set assignment [concat $state [list [dict get $arc input] [expr {$edge eq "rise"}]]]
                    set level [evaluate [dict get $cell expression [dict get $arc output]] $assignment]
                    if {($level ? "rise" : "fall") ne $output_edge} {
                        continue
                    }
                    set name [list [dict get $arc output] [dict get $arc input] $state $edge]
                    set delay_rows {}
                    set slew_rows {}
                    set energy_rows {}
                    foreach slew $slews {
                        set delay_row {}
                        set slew_row {}
                        set energy_row {}
                        foreach load $loads {
                            if {![dict exists $results $key transient $name [list $slew $load]]} {
                                fail "no transient for $name at $slew ns, $load pF"
                            }
                            set figures [dict get $results $key transient $name [list $slew $load]]
                            lappend delay_row [dict get $figures delay]
                            lappend slew_row [dict get $figures slew]
                            lappend energy_row [internal_energy $key $figures $state \
                                [dict get $arc input] $edge $output_edge $load]
                        }
                        lappend delay_rows $delay_row
                        lappend slew_rows $slew_row
                        lappend energy_rows $energy_row
                    }
                    lappend delays $delay_rows
                    lappend slew_tables $slew_rows
                    lappend energies $energy_rows
                }
            }
            lappend result [dict create output [dict get $arc output] input [dict get $arc input] \
                edge $output_edge delay [slowest $delays] slew [slowest $slew_tables] \
                energy [mean_table $energies]]
        }
    }
    return $result
}

# Find the middle entry of a list of loads, or fail when an even count has none
proc characterize::middle_load {loads} {
    set count [llength $loads]
    if {$count % 2 == 0} {
        fail "the loads {$loads} have no middle entry"
    }
    return [lindex $loads [expr {$count / 2}]]
}

# Write the side-state log of a cell at one corner
#   Every arc with more than one side state gets a line for each output edge
#   with the delay of each state at the side-state slew and the middle load,
#   and the slowest of them, which is the state that the Liberty takes there.
proc characterize::side_state_lines {key} {
    variable plan
    variable results
    variable side_state_slew
    set cell [dict get $plan $key cell]
    set where [join $key " at "]
    set lines {}
    foreach arc [dict get $plan $key arcs] {
        if {[llength [dict get $arc states]] < 2} {
            continue
        }

        # Find the point in the cell's tables
        set slews [dict get $plan $key slews]
        set index [lsearch -exact -real $slews $side_state_slew]
        if {$index < 0} {
            fail "$where: no slew of $side_state_slew ns for the side-state log in {$slews}"
        }
        set slew [lindex $slews $index]
        if {[catch {middle_load [dict get $cell loads]} load]} {
            fail "$where: $load, so the side-state log has no load"
        }
        set output [dict get $arc output]
        set input [dict get $arc input]

        foreach output_edge {rise fall} {
            # Gather the delay of every state that gives this output edge
            set entries {}
            foreach state [dict get $arc states] {
                foreach edge {rise fall} {
                    set assignment [concat $state [list $input [expr {$edge eq "rise"}]]]
                    set level [evaluate [dict get $cell expression $output] $assignment]
                    if {($level ? "rise" : "fall") ne $output_edge} {
                        continue
                    }
                    set name [list $output $input $state $edge]
                    if {![dict exists $results $key transient $name [list $slew $load]]} {
                        fail "$where: no transient of $output from $input $edge when [condition $state]\
                            at $slew ns, $load pF for the side-state log"
                    }
                    set delay [dict get $results $key transient $name [list $slew $load] delay]
                    lappend entries [list [condition $state] $edge [expr {$delay * 1e12}]]
                }
            }

            # Name the input edge once, unless the states differ in it
            set edges [lsort -unique [lmap entry $entries {lindex $entry 1}]]
            set source [expr {[llength $edges] == 1 ? "$input [lindex $edges 0]" : $input}]
            set texts {}
            set slowest {}
            foreach entry $entries {
                lassign $entry condition edge delay
                set label [expr {[llength $edges] == 1 ? $condition : "$input $edge when $condition"}]
                lappend texts [format "%s %.1f ps" $label $delay]
                if {$slowest eq "" || $delay > [lindex $slowest 1]} {
                    set slowest [list $label $delay]
                }
            }
            lappend lines "$where: $output $output_edge from $source at $slew ns, $load pF:\
                [join $texts {, }]; slowest [lindex $slowest 0]"
        }
    }
    return $lines
}

# Take leakage and the load's charge out of a transient's supply energy
proc characterize::internal_energy {key figures state input edge output_edge load} {
    variable plan
    set vdd [dict get $plan $key corner vdd]
    set before [concat $state [list $input [expr {$edge eq "fall"}]]]
    set after [concat $state [list $input [expr {$edge eq "rise"}]]]
    set leakage [expr {([state_leakage $key $before] + [state_leakage $key $after]) / 2.0}]
    set energy [expr {[dict get $figures energy] - $leakage * [dict get $figures window]}]
    if {$output_edge eq "rise"} {
        set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
    }
    return $energy
}

# Look up the leakage of one input state, whatever the order of its inputs
proc characterize::state_leakage {key assignment} {
    variable results
    variable plan
    set ordered {}
    foreach input [dict get $plan $key cell inputs] {
        lappend ordered $input [dict get $assignment $input]
    }
    return [dict get $results $key leakage $ordered]
}

# Format a list of numbers for Liberty
proc characterize::numbers {values scale} {
    set words {}
    foreach value $values {
        lappend words [format %.6g [expr {$value * $scale}]]
    }
    return [join $words ", "]
}

# Write one Liberty table
proc characterize::table_text {kind template slews loads rows scale indent} {
    set text "$indent$kind ($template) \{\n"
    append text "$indent  index_1 (\"[numbers $slews 1]\");\n"
    append text "$indent  index_2 (\"[numbers $loads 1]\");\n"
    set lines {}
    foreach row $rows {
        lappend lines "$indent    \"[numbers $row $scale]\""
    }
    append text "$indent  values ( \\\n[join $lines ", \\\n"] \\\n$indent  );\n"
    append text "$indent\}\n"
    return $text
}

# Turn a side state into a Liberty condition
proc characterize::condition {assignment} {
    set terms {}
    foreach {input level} $assignment {
        lappend terms [expr {$level ? $input : "!$input"}]
    }
    return [join $terms " & "]
}

# Write one cell's Liberty group
proc characterize::cell_text {key templates} {
    variable plan
    variable results
    set cell [dict get $plan $key cell]
    set name [dict get $cell name]
    set text "  cell ($name) \{\n"
    append text "    area : [format %.6g [dict get $cell area]];\n"
    if {[dict get $cell kind] ne "logic"} {
        append text "    cell_leakage_power : 0;\n    dont_touch : true;\n    dont_use : true;\n"
        if {[dict get $cell kind] eq "fill"} {
            append text "    is_filler_cell : true;\n"
        }
        return "$text  \}\n"
    }

    # Leakage of every input state (pW)
    #   A tie cell has one state with no input, and its group takes no when,
    #   because an empty condition is not valid Liberty.
    set sum 0.0
    set states [dict get $results $key leakage]
    dict for {state power} $states {
        set sum [expr {$sum + $power}]
    }
    append text "    cell_leakage_power : [format %.6g [expr {$sum / [dict size $states] * 1e12}]];\n"
    dict for {state power} $states {
        append text "    leakage_power () \{\n      value : [format %.6g [expr {$power * 1e12}]];\n"
        if {[llength $state] > 0} {
            append text "      when : \"[condition $state]\";\n"
        }
        append text "    \}\n"
    }

    # Output pins of a tie cell, with no tables
    if {[llength [dict get $plan $key arcs]] == 0} {
        dict for {output function} [dict get $cell function] {
            append text "    pin ($output) \{\n      direction : output;\n      function : \"$function\";\n    \}\n"
        }
        return "$text  \}\n"
    }

    set slews [dict get $plan $key slews]
    set loads [dict get $plan $key loads]
    set template [dict get $templates [list [llength $slews] [llength $loads]]]
    set tables [tables $key $slews $loads]
    set corner [dict get $plan $key corner]
    set vdd [dict get $corner vdd]

    # Input pins with the charge over the swing of each edge (pF)
    foreach input [dict get $cell inputs] {
        set charges [dict create rise {} fall {}]
        dict for {arc points} [dict get $results $key transient] {
            if {[lindex $arc 1] ne $input} {
                continue
            }
            dict for {point figures} $points {
                dict lappend charges [lindex $arc 3] [expr {abs([dict get $figures charge]) / $vdd}]
            }
        }
        set rise [expr {[tcl::mathop::+ {*}[dict get $charges rise]] / [llength [dict get $charges rise]] * 1e12}]
        set fall [expr {[tcl::mathop::+ {*}[dict get $charges fall]] / [llength [dict get $charges fall]] * 1e12}]
        append text "    pin ($input) \{\n      direction : input;\n"
        append text "      capacitance : [format %.6g [expr {($rise + $fall) / 2.0}]];\n"
        append text "      rise_capacitance : [format %.6g $rise];\n"
        append text "      fall_capacitance : [format %.6g $fall];\n"
        append text "      max_transition : [format %.6g [lindex $slews end]];\n    \}\n"
    }

    # Output pins with their arcs and energies
    dict for {output function} [dict get $cell function] {
        append text "    pin ($output) \{\n      direction : output;\n      function : \"$function\";\n"
        append text "      max_capacitance : [format %.6g [lindex $loads end]];\n"
        foreach arc [dict get $plan $key arcs] {
            if {[dict get $arc output] ne $output} {
                continue
            }
            set input [dict get $arc input]
            set pair {}
            foreach table $tables {
                if {[dict get $table output] eq $output && [dict get $table input] eq $input} {
                    dict set pair [dict get $table edge] $table
                }
            }
            append text "      timing () \{\n        related_pin : \"$input\";\n"
            append text "        timing_sense : [dict get $arc sense];\n        timing_type : combinational;\n"
            foreach {group edge figure} {cell_rise rise delay rise_transition rise slew cell_fall fall delay fall_transition fall slew} {
                append text [table_text $group delay_$template $slews $loads \
                    [dict get $pair $edge $figure] 1e9 "        "]
            }
            append text "      \}\n"
            append text "      internal_power () \{\n        related_pin : \"$input\";\n"
            foreach {group edge} {rise_power rise fall_power fall} {
                append text [table_text $group energy_$template $slews $loads \
                    [dict get $pair $edge energy] 1e12 "        "]
            }
            append text "      \}\n"
        }
        append text "    \}\n"
    }
    return "$text  \}\n"
}

# Write a corner's whole Liberty text
proc characterize::library_text {corner keys} {
    variable plan
    variable delay_pct
    variable lower_pct
    variable upper_pct
    set name [library_name $corner]
    set vdd [format %.6g [dict get $corner vdd]]
    set temp [format %.6g [dict get $corner temp]]
    set text "/* FLANK thick-oxide cells at [dict get $corner name], $vdd V, $temp C\n"
    append text "   Written by scripts/characterize.tcl from ngspice runs on the netlists of\n"
    append text "   signoff extract; do not edit. */\n"
    append text "library ($name) \{\n"
    append text "  comment : \"Driver waveform: a straight ramp from rail to rail, whose $lower_pct to $upper_pct percent time is the input slew\";\n"
    foreach {attribute value} [list delay_model table_lookup time_unit {"1ns"} voltage_unit {"1V"} \
            current_unit {"1uA"} leakage_power_unit {"1pW"} pulling_resistance_unit {"1kohm"}] {
        append text "  $attribute : $value;\n"
    }
    append text "  capacitive_load_unit (1, pf);\n"
    foreach {attribute value} [list nom_process 1 nom_temperature $temp nom_voltage $vdd \
            input_threshold_pct_rise $delay_pct input_threshold_pct_fall $delay_pct \
            output_threshold_pct_rise $delay_pct output_threshold_pct_fall $delay_pct \
            slew_lower_threshold_pct_rise $lower_pct slew_lower_threshold_pct_fall $lower_pct \
            slew_upper_threshold_pct_rise $upper_pct slew_upper_threshold_pct_fall $upper_pct \
            slew_derate_from_library 1 default_cell_leakage_power 0 default_fanout_load 1 \
            default_inout_pin_cap 0 default_input_pin_cap 0 default_output_pin_cap 0] {
        append text "  $attribute : $value;\n"
    }
    append text "  operating_conditions ($name) \{\n    process : 1;\n    temperature : $temp;\n    voltage : $vdd;\n  \}\n"
    append text "  default_operating_conditions : $name;\n"

    # Templates, one for each table size
    set templates [dict create]
    foreach key $keys {
        if {[dict get $plan $key cell kind] ne "logic" || [llength [dict get $plan $key arcs]] == 0} {
            continue
        }
        set slews [dict get $plan $key slews]
        set loads [dict get $plan $key loads]
        set size [list [llength $slews] [llength $loads]]
        if {[dict exists $templates $size]} {
            continue
        }
        set template "[llength $slews]x[llength $loads]"
        dict set templates $size $template
        foreach {kind prefix} {lu_table_template delay power_lut_template energy} {
            set variable_1 [expr {$prefix eq "delay" ? "input_net_transition" : "input_transition_time"}]
            append text "  $kind (${prefix}_$template) \{\n    variable_1 : $variable_1;\n"
            append text "    variable_2 : total_output_net_capacitance;\n"
            append text "    index_1 (\"[numbers $slews 1]\");\n    index_2 (\"[numbers $loads 1]\");\n  \}\n"
        }
    }
    foreach key $keys {
        append text [cell_text $key $templates]
    }
    return "$text\}\n"
}

# Set command-line options over their defaults; returns the options
proc characterize::options {defaults arguments usage} {
    if {[llength $arguments] % 2 != 0} {
        fail "usage: $usage"
    }
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            fail "unknown option $option"
        }
        dict set defaults $option $value
    }
    return $defaults
}

# Characterise every cell at every corner and write the Liberty files
proc characterize::main {arguments} {
    variable root
    variable slews
    variable steps
    variable side_state_slew
    variable queue
    variable free
    variable finished
    variable failure
    variable plan
    variable results
    variable counts
    variable clock
    variable pending

    # Read the options
    set options [dict create -config [file join $root signoff flank.toml] \
        -cells [file join $root cells library.tcl] -netlists [file join $root build extracted] \
        -lef [file join $root build lef] -out [file join $root build lib] \
        -work [file join $root build characterize] -jobs "" -only {} -steps $steps]
    set options [options $options $arguments \
        "characterize.tcl ?-config FILE? ?-cells FILE? ?-netlists DIR? ?-lef DIR? ?-out DIR? ?-work DIR? ?-jobs N?\
        ?-only CELLS? ?-steps N?"]
    set steps [dict get $options -steps]
    if {![string is integer -strict $steps] || $steps < 100} {
        fail "-steps must be a whole number of 100 or more"
    }
    set jobs [dict get $options -jobs]
    if {$jobs eq ""} {
        set jobs [exec nproc]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "-jobs must be a whole number of 1 or more"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    if {[lsearch -exact -real $slews $side_state_slew] < 0} {
        fail "the side-state slew $side_state_slew ns is none of the table slews {$slews}"
    }

    # Read the corners, the cells and their netlists
    set corners [read_corners [dict get $options -config]]
    set cells {}
    foreach cell [read_cells [dict get $options -cells]] {
        set name [dict get $cell name]
        if {[llength [dict get $options -only]] > 0 && $name ni [dict get $options -only]} {
            continue
        }
        dict set cell area [lef_area [file join [dict get $options -lef] $name.lef]]
        if {[dict get $cell kind] eq "logic"} {
            set netlist [file normalize [file join [dict get $options -netlists] $name.spice]]
            set ports [read_netlist $netlist $name]
            set outputs [dict keys [dict get $cell function]]
            set inputs {}
            foreach port $ports {
                if {$port ni {VDD VSS} && $port ni $outputs} {
                    lappend inputs $port
                }
            }
            foreach output $outputs {
                if {$output ni $ports} {
                    fail "$netlist: $name has no port $output"
                }
                dict set cell expression $output \
                    [expression [dict get $cell function $output] $inputs]
            }

            # Refuse an input that moves no output, which would have no capacitance
            set moving {}
            dict for {output tcl_expression} [dict get $cell expression] {
                foreach arc [arcs $inputs $output $tcl_expression] {
                    lappend moving [dict get $arc input]
                }
            }
            foreach input $inputs {
                if {$input ni $moving} {
                    fail "$netlist: input $input of $name moves no output"
                }
            }
            dict set cell netlist $netlist
            dict set cell ports $ports
            dict set cell inputs $inputs
        }
        lappend cells $cell
    }
    set named {}
    foreach cell $cells {
        lappend named [dict get $cell name]
    }
    foreach name [dict get $options -only] {
        if {$name ni $named} {
            fail "no cell $name in [dict get $options -cells]"
        }
    }

    # Make one run folder per worker
    set work [dict get $options -work]
    file delete -force $work
    for {set worker 0} {$worker < $jobs} {incr worker} {
        set folder [file join $work worker$worker]
        file mkdir $folder
        set handle [open [file join $folder .spiceinit] w]
        puts -nonewline $handle [spiceinit]
        close $handle
        lappend free $folder
    }

    # Plan every cell at every corner
    set plan [dict create]
    set results [dict create]
    set counts [dict create]
    set clock [dict create]
    set pending [dict create]
    set keys_of [dict create]
    foreach corner $corners {
        foreach cell $cells {
            set key [list [dict get $cell name] [dict get $corner name]]
            dict lappend keys_of [dict get $corner name] $key
            dict set plan $key [dict create cell $cell corner $corner phase grid \
                slews $slews loads [dict get $cell loads] arcs {}]
            if {[dict get $cell kind] ne "logic"} {
                dict set plan $key phase done
                continue
            }
            set arcs {}
            dict for {output tcl_expression} [dict get $cell expression] {
                lappend arcs {*}[arcs [dict get $cell inputs] $output $tcl_expression]
            }
            dict set plan $key arcs $arcs
            dict set counts $key [dict create transients 0 operating 0]
            lappend queue [dict create kind leakage cell $cell corner $corner \
                states [assignments [dict get $cell inputs]]]
            dict incr pending $key

            # Measure only the leakage of a tie cell, which has no arc
            if {[llength $arcs] == 0} {
                dict set plan $key phase done
                continue
            }
            queue_grid $key $slews [dict get $cell loads]
        }
    }
    puts "characterize: [llength $cells] cells at [llength $corners] corners, [llength $queue] jobs on $jobs workers"
    flush stdout

    # Run every job
    set started [clock milliseconds]
    set finished 0
    dispatch
    if {!$finished} {
        vwait characterize::finished
    }
    if {$failure ne ""} {
        fail $failure
    }

    # Report the count and time of each cell's runs
    set total 0
    dict for {key count} $counts {
        set seconds [expr {[dict get $clock $key] / 1000.0}]
        puts [format "characterize: %s at %s: %d transients, %d operating points, %.1f s of ngspice" \
            {*}$key [dict get $count transients] [dict get $count operating] $seconds]
        incr total [dict get $count transients]
    }
    puts [format "characterize: %d transients in %.1f s on %d workers" $total \
        [expr {([clock milliseconds] - $started) / 1000.0}] $jobs]

    # Report the delay of every side state at the side-state point
    foreach key [dict keys $plan] {
        foreach line [side_state_lines $key] {
            puts "characterize: $line"
        }
    }

    # Write every Liberty file, only once all have their text
    set texts {}
    foreach corner $corners {
        lappend texts [library_name $corner] [library_text $corner [dict get $keys_of [dict get $corner name]]]
    }
    foreach {name text} $texts {
        set path [file join [dict get $options -out] $name.lib]
        write_file $path $text
        puts "characterize: wrote $path"
    }
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {characterize::main $::argv} message]} {
        puts stderr "characterize: error: $message"
        exit 1
    }
}
