# Verilog model writer tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts verilog.tcl]
set writer [file join $root scripts verilog.tcl]
set cases [file join $root tests cases liberty]
set scratch [file join $root build tests verilog.[pid]]
file delete -force $scratch
file mkdir $scratch

# Run verilog.tcl on a Liberty file; returns its exit status, output and errors
proc run_writer {label liberty out_dir} {
    global writer scratch
    set output [file join $scratch $label.out]
    set status [run_status [list [info nameofexecutable] $writer $liberty $out_dir] $output $output.err]
    set errors [string trim [read_text $output.err]]
    puts "test_verilog: exit status $status[expr {$errors eq "" ? "" : ", [lindex [split $errors \n] end]"}]"
    return [list $status [read_text $output] $errors]
}

# List the models and scratch files in a folder
proc written_files {folder} {
    set names {}
    foreach path [glob -nocomplain -directory $folder *.v *.part] {
        lappend names [file tail $path]
    }
    return [lsort $names]
}

# Compare a written model with its expected text
proc compare_model {folder cell expected} {
    set path [file join $folder $cell.v]
    if {![file exists $path]} {
        return [list "no $cell.v"]
    }
    set text [read_text $path]
    if {$text eq $expected} {
        return {}
    }

    # Name the first line that differs
    set written [split $text \n]
    set wanted [split $expected \n]
    for {set index 0} {$index < max([llength $written], [llength $wanted])} {incr index} {
        if {[lindex $written $index] ne [lindex $wanted $index]} {
            return [list "$cell.v line [expr {$index + 1}] is '[lindex $written $index]',\
                expected '[lindex $wanted $index]'"]
        }
    }
    return [list "$cell.v differs from the expected text"]
}

# Run one case body, which returns its problems, and report it
proc run_case {name body} {
    puts "test_verilog: case $name"
    flush stdout
    if {[catch {uplevel #0 $body} problems]} {
        set problems [list "error: $problems"]
    }
    report_case verilog $name $problems
}

# Expected models of the good library
set expected(INV_X1) {// INV_X1, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module INV_X1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.105, 0.098);
  endspecify
endmodule
}

set expected(NAND2_X1) {// NAND2_X1, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module NAND2_X1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ~(A & B);

  specify
    (A => Y) = (0.152, 0.131);
    (B => Y) = (0.166, 0.144);
  endspecify
endmodule
}

# The greater centre comes from the first group for A's rise and B's fall and
# from the second for A's fall and B's rise
set expected(XOR2_X1) {// XOR2_X1, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module XOR2_X1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (A ^ B);

  specify
    (A => Y) = (0.140, 0.125);
    (B => Y) = (0.160, 0.135);
  endspecify
endmodule
}

set expected(BUF_X1) {// BUF_X1, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module BUF_X1 (A, Y);
  input A;
  output Y;

  assign Y = A;

  specify
    (A => Y) = (0.180, 0.150);
  endspecify
endmodule
}

set expected(TIEH_X1) {// TIEH_X1, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module TIEH_X1 (Y);
  output Y;

  assign Y = 1'b1;
endmodule
}

set expected(TAP) {// TAP, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module TAP ();
endmodule
}

set expected(FILL) {// FILL, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module FILL ();
endmodule
}

# Convert Liberty functions
run_case expression {
    set problems {}
    foreach {function wanted} {
        "!A" "~A"
        "A'" "~A"
        "A''" "~~A"
        "!(A)" "~(A)"
        "(A B)'" "~(A & B)"
        "A&B" "A & B"
        "A*B" "A & B"
        "A B C" "A & B & C"
        "(A)(B)" "(A) & (B)"
        "A|B" "A | B"
        "A+B" "A | B"
        "A^B" "A ^ B"
        "A & !B" "A & ~B"
        "A B + C" "A & B | C"
        "!(A&B | C)" "~(A & B | C)"
        "A^B&C" "(A ^ B) & C"
        "A&B^C" "A & (B ^ C)"
        "A B'^C" "A & (~B ^ C)"
        "0" "1'b0"
        "1" "1'b1"
        "A & 1" "A & 1'b1"
    } {
        if {[catch {verilog::expression $function {A B C}} result]} {
            lappend problems "\"$function\" failed: $result"
        } elseif {$result ne $wanted} {
            lappend problems "\"$function\" gave \"$result\", expected \"$wanted\""
        }
    }
    set problems
}

# Refuse functions that are not Liberty or name another pin
run_case expression_errors {
    set problems {}
    foreach {function pattern} {
        "!C" "C is not an input pin"
        "A & Y" "Y is not an input pin"
        "A &" "the function ends early"
        "(A B" "'(' is never closed"
        "A)" "unexpected ')'"
        "A % B" "unexpected '%'"
        "2" "unexpected '2'"
        "" "the function is empty"
    } {
        if {![catch {verilog::expression $function {A B}} message]} {
            lappend problems "\"$function\" gave \"$message\", expected a failure"
        } elseif {![string match $pattern $message]} {
            lappend problems "\"$function\" said '$message', expected '$pattern'"
        }
    }
    set problems
}

# Write the good library from a copy in a nested folder
set good_folder [file join $scratch good]
set good_copy [file join $scratch deep folder flank_hv_tt_3p30V_25C.lib]
file mkdir [file dirname $good_copy]
file copy [file join $cases good.lib] $good_copy
run_case good_run {
    lassign [run_writer good $good_copy $good_folder] status output errors
    set problems {}
    if {$status != 0} {
        lappend problems "exit status $status, expected 0 ($errors)"
    }
    set cells {INV_X1 NAND2_X1 XOR2_X1 BUF_X1 TIEH_X1 TAP FILL}
    set files {}
    foreach cell [lsort $cells] {
        lappend files $cell.v
    }
    set written [written_files $good_folder]
    if {$written ne $files} {
        lappend problems "wrote '$written', expected '$files'"
    }
    foreach cell $cells arcs {1 2 2 1 0 0 0} {
        set line "verilog.tcl: $cell: $arcs [expr {$arcs == 1 ? "arc" : "arcs"}]"
        if {[lsearch -exact [split $output \n] $line] < 0} {
            lappend problems "no progress line '$line'"
        }
    }
    set problems
}

foreach {name cell} {
    inverter INV_X1
    nand2 NAND2_X1
    when_groups XOR2_X1
    centre_6x4 BUF_X1
    tie TIEH_X1
    tap TAP
    fill FILL
} {
    run_case $name [list compare_model $good_folder $cell $expected($cell)]
}

# Compile each good model
run_case iverilog {
    set problems {}
    foreach path [lsort [glob -nocomplain -directory $good_folder *.v]] {
        set log [file join $scratch iverilog.[file rootname [file tail $path]]]
        set status [run_status [list iverilog -g2012 -gspecify -o /dev/null $path] $log.out $log.err]
        puts "test_verilog: iverilog [file tail $path]: exit status $status"
        if {$status != 0} {
            lappend problems "[file tail $path] does not compile: [string trim [read_text $log.err]]"
        }
    }
    if {[llength [glob -nocomplain -directory $good_folder *.v]] == 0} {
        lappend problems "no model to compile"
    }
    set problems
}

# Write the tie cells in the characteriser's form, with a leakage group and no table
set expected(TIEHI) {// TIEHI, written by scripts/verilog.tcl from tie.lib

`timescale 1ns/1ps

module TIEHI (Y);
  output Y;

  assign Y = 1'b1;
endmodule
}

set expected(TIELO) {// TIELO, written by scripts/verilog.tcl from tie.lib

`timescale 1ns/1ps

module TIELO (Y);
  output Y;

  assign Y = 1'b0;
endmodule
}

set tie_folder [file join $scratch tie]
run_case tie_run {
    lassign [run_writer tie [file join $cases tie.lib] $tie_folder] status output errors
    set problems {}
    if {$status != 0} {
        lappend problems "exit status $status, expected 0 ($errors)"
    }
    set written [written_files $tie_folder]
    if {$written ne {TIEHI.v TIELO.v}} {
        lappend problems "wrote '$written', expected 'TIEHI.v TIELO.v'"
    }
    foreach cell {TIEHI TIELO} {
        if {[lsearch -exact [split $output \n] "verilog.tcl: $cell: 0 arcs"] < 0} {
            lappend problems "no progress line 'verilog.tcl: $cell: 0 arcs'"
        }
    }
    set problems
}

foreach {name cell} {
    tie_high TIEHI
    tie_low TIELO
} {
    run_case $name [list compare_model $tie_folder $cell $expected($cell)]
}

run_case tie_iverilog {
    set problems {}
    foreach cell {TIEHI TIELO} {
        set path [file join $tie_folder $cell.v]
        if {![file exists $path]} {
            lappend problems "no $cell.v to compile"
            continue
        }
        set log [file join $scratch iverilog.tie.$cell]
        set status [run_status [list iverilog -g2012 -gspecify -o /dev/null $path] $log.out $log.err]
        puts "test_verilog: iverilog $cell.v: exit status $status"
        if {$status != 0} {
            lappend problems "$cell.v does not compile: [string trim [read_text $log.err]]"
        }
    }
    set problems
}

# Refuse broken input with a message and no model
proc check_failure {name pattern} {
    global cases scratch
    set file [expr {$name eq "missing" ? "absent.lib" : "$name.lib"}]
    set folder [file join $scratch $name]
    file mkdir $folder
    lassign [run_writer $name [file join $cases $file] $folder] status output errors
    set problems {}
    if {$status != 1} {
        lappend problems "exit status $status, expected 1"
    }
    set message [lindex [split $errors \n] end]
    if {![string match $pattern $message]} {
        lappend problems "message '$message' does not match '$pattern'"
    }
    set written [written_files $folder]
    if {[llength $written] > 0} {
        lappend problems "wrote $written all the same"
    }
    return $problems
}

foreach {name pattern} {
    missing "verilog.tcl: error: cannot read */absent.lib: no such file"
    unbalanced_brace "verilog.tcl: error: */unbalanced_brace.lib:2: group library is never closed, a '\}' is missing"
    extra_brace "verilog.tcl: error: */extra_brace.lib:7: '\}' without a matching '\{'"
    unbalanced_paren "verilog.tcl: error: */unbalanced_paren.lib:4: '(' after capacitive_load_unit is never closed"
    unterminated_string "verilog.tcl: error: */unterminated_string.lib:9: unterminated string"
    unterminated_comment "verilog.tcl: error: */unterminated_comment.lib:4: unterminated comment"
    garbled "verilog.tcl: error: */garbled.lib:4: cannot parse the statement 'area 12.9024'"
    not_library "verilog.tcl: error: */not_library.lib:2: the top group is cell, not library"
    short_row "verilog.tcl: error: */short_row.lib: cell INV_X2: cell_rise (delay_3x3) on line 55: row 2 of values has length 2, expected 3"
    unknown_pin "verilog.tcl: error: */unknown_pin.lib: cell INV_X2: function \"!C\" of pin Y: C is not an input pin"
    no_function "verilog.tcl: error: */no_function.lib: cell INV_X2: output Y has no function"
    no_cell_fall "verilog.tcl: error: */no_cell_fall.lib: cell INV_X2: timing () on line 51 of pin Y has no cell_fall"
    no_timing "verilog.tcl: error: */no_timing.lib: cell INV_X2: output Y has no timing group"
} {
    run_case $name [list check_failure $name $pattern]
}

# Refuse a wrong command line
run_case usage {
    set output [file join $scratch usage.out]
    set status [run_status [list [info nameofexecutable] $writer [file join $cases good.lib]] $output $output.err]
    set message [string trim [read_text $output.err]]
    puts "test_verilog: exit status $status, $message"
    set problems {}
    if {$status != 1} {
        lappend problems "exit status $status, expected 1"
    }
    if {$message ne "verilog.tcl: error: usage: tclsh scripts/verilog.tcl LIBERTY OUTDIR"} {
        lappend problems "message '$message'"
    }
    set problems
}

# Remove the scratch folder
file delete -force $scratch
