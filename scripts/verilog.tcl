# Verilog models from Liberty

source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval verilog {
    # Tokens of the function being converted
    variable symbols {}
    variable place 0
    variable inputs {}

    # Binding strength of the Verilog operators
    variable strength {or 1 xor 2 and 3}
}

# Convert a Liberty function into a Verilog expression
#   Liberty binds ^ tighter than &, Verilog the other way round, so an XOR
#   inside an AND gets parentheses of its own.
proc verilog::expression {function input_pins} {
    variable symbols
    variable place
    variable inputs $input_pins

    set symbols [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9][A-Za-z0-9_]*|\S} $function]
    set place 0
    if {[llength $symbols] == 0} {
        error "the function is empty"
    }
    set tree [parse_or]
    if {$place < [llength $symbols]} {
        error "unexpected '[lindex $symbols $place]'"
    }
    return [print $tree]
}

# Join operands under one operator, or pass a single one through
proc verilog::combine {operator operands} {
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    return [list $operator {*}$operands]
}

# Parse an OR of ANDs
proc verilog::parse_or {} {
    variable symbols
    variable place
    set operands [list [parse_and]]
    while {[lindex $symbols $place] in {| +}} {
        incr place
        lappend operands [parse_and]
    }
    return [combine or $operands]
}

# Parse an AND of XORs, written with &, * or side by side
proc verilog::parse_and {} {
    variable symbols
    variable place
    set operands [list [parse_xor]]
    while 1 {
        set next [lindex $symbols $place]
        if {$next in {& *}} {
            incr place
        } elseif {$next ni {( !} && ![regexp {^[A-Za-z0-9_]} $next]} {
            break
        }
        lappend operands [parse_xor]
    }
    return [combine and $operands]
}

# Parse an XOR of inverted terms
proc verilog::parse_xor {} {
    variable symbols
    variable place
    set operands [list [parse_term]]
    while {[lindex $symbols $place] eq "^"} {
        incr place
        lappend operands [parse_term]
    }
    return [combine xor $operands]
}

# Parse a pin, a constant or a parenthesis with its inversions
proc verilog::parse_term {} {
    variable symbols
    variable place
    variable inputs

    set symbol [lindex $symbols $place]
    incr place
    if {$symbol eq "!"} {
        return [list not [parse_term]]
    }
    if {$symbol eq "("} {
        set term [list group [parse_or]]
        if {[lindex $symbols $place] ne ")"} {
            error "'(' is never closed"
        }
        incr place
    } elseif {$symbol in {0 1}} {
        set term [list constant $symbol]
    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $symbol]} {
        if {$symbol ni $inputs} {
            error "$symbol is not an input pin"
        }
        set term [list pin $symbol]
    } elseif {$symbol eq ""} {
        error "the function ends early"
    } else {
        error "unexpected '$symbol'"
    }

    # Apply trailing inversions
    while {[lindex $symbols $place] eq "'"} {
        incr place
        set term [list not $term]
    }
    return $term
}

# Write a parsed function as Verilog
proc verilog::print {tree} {
    variable strength
    set operands [lrange $tree 1 end]
    switch -- [lindex $tree 0] {
        pin {
            return [lindex $tree 1]
        }
        constant {
            return "1'b[lindex $tree 1]"
        }
        group {
            return "([print [lindex $tree 1]])"
        }
        not {
            return "~[print [lindex $tree 1]]"
        }
    }

    # Add parentheses where Verilog binds the operand more loosely
    set operator [lindex $tree 0]
    set texts {}
    foreach operand $operands {
        set text [print $operand]
        set kind [lindex $operand 0]
        if {[dict exists $strength $kind] && [dict get $strength $kind] < [dict get $strength $operator]} {
            set text "($text)"
        }
        lappend texts $text
    }
    return [join $texts " [dict get {or | xor ^ and &} $operator] "]
}

# Take a table's centre entry
#   With an even count of points the lower of the two middle points counts.
proc verilog::centre {table} {
    set row [expr {([llength [dict get $table index_1]] - 1) / 2}]
    set column [expr {([llength [dict get $table index_2]] - 1) / 2}]
    return [lindex [dict get $table values] $row $column]
}

# List a cell's timing arcs as input, output, rise and fall
#   Groups for the same input, such as those with a when condition, give the
#   greatest centre entry of each of rise and fall.
proc verilog::arcs {cell outputs inputs} {
    set cell_name [dict get $cell name]
    set arcs {}
    foreach output $outputs {
        set pin [liberty::group $cell pin $output]
        set timings [liberty::groups $pin timing]
        if {[llength $timings] == 0 && [llength $inputs] > 0} {
            error "cell $cell_name: output $output has no timing group"
        }

        # Collect the centre entries by related pin
        set related_order {}
        set worst [dict create]
        foreach timing $timings {
            set related [liberty::attr $timing related_pin ""]
            if {$related eq ""} {
                error "cell $cell_name: [liberty::describe $timing] of pin $output has no related_pin"
            }
            set entries {}
            foreach table_type {cell_rise cell_fall} {
                set tables [liberty::groups $timing $table_type]
                if {[llength $tables] == 0} {
                    error "cell $cell_name: [liberty::describe $timing] of pin $output has no $table_type"
                }
                if {[llength $tables] > 1} {
                    error "cell $cell_name: [liberty::describe $timing] of pin $output has [llength $tables] ${table_type}s"
                }
                if {[catch {liberty::table [lindex $tables 0]} table]} {
                    error "cell $cell_name: $table"
                }
                lappend entries [centre $table]
            }
            foreach input $related {
                if {$input ni $inputs} {
                    error "cell $cell_name: output $output is timed from $input, which is not an input pin"
                }
                if {![dict exists $worst $input]} {
                    lappend related_order $input
                    dict set worst $input $entries
                    continue
                }
                set greater {}
                foreach old [dict get $worst $input] new $entries {
                    lappend greater [expr {max($old, $new)}]
                }
                dict set worst $input $greater
            }
        }
        foreach input $related_order {
            lappend arcs [list $input $output {*}[dict get $worst $input]]
        }
    }
    return $arcs
}

# Write the Verilog model of one cell
proc verilog::cell_text {cell library_file} {
    set name [dict get $cell name]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "cell '$name' on line [dict get $cell line] is not a Verilog name"
    }
    set lines [list "// $name, written by scripts/verilog.tcl from [file tail $library_file]" "" \
        "`timescale 1ns/1ps" ""]

    # Sort the pins by direction
    set ports {}
    set inputs {}
    set outputs {}
    foreach pin [liberty::groups $cell pin] {
        set pin_name [dict get $pin name]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin_name]} {
            error "cell $name: pin '$pin_name' is not a Verilog name"
        }
        if {$pin_name in $ports} {
            error "cell $name: pin $pin_name appears twice"
        }
        set direction [liberty::attr $pin direction ""]
        switch -- $direction {
            "" {
                error "cell $name: pin $pin_name has no direction"
            }
            input {
                lappend inputs $pin_name
            }
            output {
                lappend outputs $pin_name
            }
            default {
                error "cell $name: pin $pin_name has direction '$direction', expected input or output"
            }
        }
        lappend ports $pin_name
    }
    if {[llength $ports] == 0} {
        lappend lines "module $name ();" "endmodule"
        return "[join $lines \n]\n"
    }

    # Declare the ports
    lappend lines "module $name ([join $ports {, }]);"
    foreach port $ports {
        lappend lines "  [expr {$port in $inputs ? "input" : "output"}] $port;"
    }

    # Assign each output its function
    if {[llength $outputs] > 0} {
        lappend lines ""
    }
    foreach output $outputs {
        set function [liberty::attr [liberty::group $cell pin $output] function ""]
        if {$function eq ""} {
            error "cell $name: output $output has no function"
        }
        if {[catch {expression $function $inputs} expression]} {
            error "cell $name: function \"$function\" of pin $output: $expression"
        }
        lappend lines "  assign $output = $expression;"
    }

    # Give each arc the centre delays of its tables
    set arcs [arcs $cell $outputs $inputs]
    if {[llength $arcs] > 0} {
        lappend lines "" "  specify"
        foreach arc $arcs {
            lassign $arc input output rise fall
            lappend lines [format "    (%s => %s) = (%.3f, %.3f);" $input $output $rise $fall]
        }
        lappend lines "  endspecify"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

# Write OUTDIR/CELL.v for every cell of a Liberty file
#   Every text is built before the first file is written, and a failed write
#   removes what this run wrote, so a failure leaves no model of this run.
proc verilog::write_models {library_file out_dir} {
    set library [liberty::read $library_file]
    set cells [liberty::groups $library cell]
    if {[llength $cells] == 0} {
        error "$library_file has no cell"
    }

    # Build the texts
    set texts [dict create]
    foreach cell $cells {
        set name [dict get $cell name]
        if {[dict exists $texts $name]} {
            error "cell $name appears twice in $library_file"
        }
        if {[catch {cell_text $cell $library_file} text]} {
            error "$library_file: $text"
        }
        dict set texts $name $text
        set count [regexp -all -line {^    \(} $text]
        puts "verilog.tcl: $name: $count [expr {$count == 1 ? "arc" : "arcs"}]"
    }

    # Write each text under a scratch name, then rename them all
    set parts {}
    set models {}
    if {[catch {
        file mkdir $out_dir
        dict for {name text} $texts {
            set path [file join $out_dir $name.v]
            lappend parts $path.part
            set handle [open $path.part w]
            puts -nonewline $handle $text
            close $handle
        }
        foreach part $parts {
            file rename -force $part [file rootname $part]
            lappend models [file rootname $part]
        }
    } message]} {
        file delete -force {*}$parts {*}$models
        error "cannot write the models into $out_dir: $message"
    }
    puts "verilog.tcl: wrote [dict size $texts] models into $out_dir"
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "verilog.tcl: error: usage: tclsh scripts/verilog.tcl LIBERTY OUTDIR"
        exit 1
    }
    lassign $::argv library_file out_dir
    if {[catch {verilog::write_models $library_file $out_dir} message]} {
        puts stderr "verilog.tcl: error: $message"
        exit 1
    }
}
