# Liberty reader tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts liberty.tcl]
set cases [file join $root tests cases liberty]

# Compare a value with the expected one
proc expect {label actual expected} {
    upvar problems problems
    if {$actual ne $expected} {
        lappend problems "$label is '$actual', expected '$expected'"
    }
}

# Run one case body, which fills the list problems, and report it
proc run_case {name body} {
    puts "test_liberty: case $name"
    flush stdout
    set lambda [list {} "set problems {}\n$body\nreturn \$problems"]
    if {[catch {apply $lambda} problems]} {
        set problems [list "error: $problems"]
    }
    report_case liberty $name $problems
}

# Read the good library once for the cases that look into it
puts "test_liberty: reading tests/cases/liberty/good.lib"
if {[catch {liberty::read [file join $cases good.lib]} good]} {
    puts "fail: liberty/good_read: $good"
    exit 1
}

run_case good_read {
    set library $::good
    expect type [dict get $library type] library
    expect name [dict get $library name] flank_hv_tt_3p30V_25C
    expect args [dict get $library args] flank_hv_tt_3p30V_25C
    expect line [dict get $library line] 6
    set names {}
    foreach cell [liberty::groups $library cell] {
        lappend names [dict get $cell name]
    }
    expect cells $names {INV_X1 NAND2_X1 XOR2_X1 BUF_X1 TIEH_X1 TAP FILL}
}

run_case simple_attributes {
    set library $::good
    expect delay_model [liberty::attr $library delay_model] table_lookup
    expect time_unit [liberty::attr $library time_unit] 1ns
    expect voltage_unit [liberty::attr $library voltage_unit] 1V
    expect comment [liberty::attr $library comment] \
        "commas, colons: and (parentheses) inside a string, continued on the next line"
    set nand [liberty::group $library cell NAND2_X1]
    expect "NAND2_X1 area" [liberty::attr $nand area] 19.3536
    expect "NAND2_X1 A direction" [liberty::attr [liberty::group $nand pin A] direction] input
    expect "NAND2_X1 B direction" [liberty::attr [liberty::group $nand pin B] direction] input
}

run_case complex_attributes {
    set library $::good
    expect capacitive_load_unit [liberty::attr $library capacitive_load_unit] {1 pf}
    set template [liberty::group $library lu_table_template delay_5x5]
    expect "template index_1" [liberty::attr $template index_1] [list "0.02, 0.1, 0.4, 1.2, 3"]
    set timing [lindex [liberty::groups [liberty::group [liberty::group $library cell INV_X1] pin Y] timing] 0]
    set values [liberty::attr [lindex [liberty::groups $timing cell_rise] 0] values]
    expect "values rows" [llength $values] 5
    expect "values row 3" [lindex $values 2] "0.0525, 0.0788, 0.1050, 0.1313, 0.1575"
}

run_case attribute_order {
    set pin [liberty::group [liberty::group $::good cell INV_X1] pin Y]
    expect "pin Y attributes" [dict get $pin attrs] {direction output function !A}
    set timing [lindex [liberty::groups $pin timing] 0]
    expect "timing attributes" [dict get $timing attrs] \
        {related_pin A timing_sense negative_unate timing_type combinational}
}

run_case attribute_default {
    set pin [liberty::group [liberty::group $::good cell INV_X1] pin Y]
    expect "default" [liberty::attr $pin max_fanout 8] 8
    expect "present with a default" [liberty::attr $pin function {}] !A
    lappend problems {*}[expect_error "missing" {liberty::attr $pin max_fanout} "pin (Y) on line 42 has no attribute max_fanout"]
}

run_case groups {
    set library $::good
    set inverter [liberty::group $library cell INV_X1]
    expect "cell line" [dict get $inverter line] 27
    set whens {}
    foreach leakage [liberty::groups $inverter leakage_power] {
        lappend whens [liberty::attr $leakage when]
    }
    expect "leakage_power when" $whens {A !A}
    set pins {}
    foreach pin [liberty::groups $inverter pin] {
        lappend pins [dict get $pin name]
    }
    expect "pins" $pins {A Y}
    expect "no such type" [liberty::groups $inverter ff] {}
    lappend problems {*}[expect_error "missing cell" {liberty::group $library cell NOR2_X1} \
        "library (flank_hv_tt_3p30V_25C) on line 6 has no cell (NOR2_X1)"]
    lappend problems {*}[expect_error "two groups" {liberty::group $inverter leakage_power ""} \
        "cell (INV_X1) on line 27 has 2 groups leakage_power ()"]
}

run_case unnamed_group {
    set pin [liberty::group [liberty::group $::good cell INV_X1] pin Y]
    set timing [lindex [liberty::groups $pin timing] 0]
    expect type [dict get $timing type] timing
    expect name [dict get $timing name] ""
    expect args [dict get $timing args] {}
    expect line [dict get $timing line] 45
    set types {}
    foreach child [dict get $timing groups] {
        lappend types [dict get $child type]
    }
    expect "table types" $types {cell_rise rise_transition cell_fall fall_transition}
}

run_case table_5x5 {
    set timing [lindex [liberty::groups [liberty::group [liberty::group $::good cell INV_X1] pin Y] timing] 0]
    set table [liberty::table [lindex [liberty::groups $timing cell_fall] 0]]
    expect index_1 [dict get $table index_1] {0.02 0.1 0.4 1.2 3}
    expect index_2 [dict get $table index_2] {0.001 0.01 0.03 0.08 0.2}
    expect rows [llength [dict get $table values]] 5
    expect "row 5" [lindex [dict get $table values] 4] {0.0735 0.1103 0.1470 0.1838 0.2205}
    expect centre [lindex [dict get $table values] 2 2] 0.0980
}

run_case table_6x4 {
    set timing [lindex [liberty::groups [liberty::group [liberty::group $::good cell BUF_X1] pin Y] timing] 0]
    set table [liberty::table [lindex [liberty::groups $timing cell_rise] 0]]
    expect "index_1 points" [llength [dict get $table index_1]] 6
    expect "index_2 points" [llength [dict get $table index_2]] 4
    expect rows [llength [dict get $table values]] 6
    foreach row [dict get $table values] {
        expect "row length" [llength $row] 4
    }
    expect "row 3, column 2" [lindex [dict get $table values] 2 1] 0.1800
}

run_case when_groups {
    set pin [liberty::group [liberty::group $::good cell XOR2_X1] pin Y]
    set conditions {}
    foreach timing [liberty::groups $pin timing] {
        lappend conditions [liberty::attr $timing related_pin]:[liberty::attr $timing when]
    }
    expect "related pins and conditions" $conditions {A:!B A:B B:!A B:A}
}

run_case syntax_corners {
    set library [liberty::read [file join $::cases syntax.lib]]
    expect name [dict get $library name] syntax_corners
    expect "comment markers in a string" [liberty::attr $library comment] \
        "a /* comment marker */ inside a string"
    expect "no space before the colon" [liberty::attr $library date] 2025-01-01
    expect "no semicolon at the line end" [liberty::attr $library area_unit] um2
    expect "attribute after it" [liberty::attr $library default_max_transition] 3
    expect define [liberty::attr $library define] {flank_note cell string}
    set cell [liberty::group $library cell REG4]
    expect "comment between type and name" [dict get $cell name] REG4
    expect "exponent" [liberty::attr $cell area] 1.5e1
    expect "empty string" [liberty::attr $cell flank_note] ""
    set bit [liberty::group [liberty::group $cell bus D] pin {D[3:0]}]
    expect "bus pin direction" [liberty::attr $bit direction] input

    # Walk down to the deepest group
    set node [liberty::group $cell outer ""]
    set node [liberty::group $node level_1 a]
    expect "level_1 args" [dict get $node args] {a {b, c}}
    foreach level {level_2 level_3 level_4} {
        set node [liberty::group $node $level ""]
    }
    set node [liberty::group $node level_5 deepest]
    expect "deepest line" [dict get $node line] 25
    expect "deepest attribute" [liberty::attr $node depth] 7
}

run_case table_errors {
    set cell [liberty::group [liberty::read [file join $::cases table_errors.lib]] cell TABLES]
    set table [liberty::table [liberty::group $cell good_table delay_3x2]]
    expect "good table" $table {index_1 {0.1 0.5 2} index_2 {0.01 0.1} values {{1 2} {3 4} {5 6}}}
    foreach {type pattern} {
        no_index_2 "no_index_2 (delay_3x2) on line 11 has no index_2"
        not_number "not_number (delay_3x2) on line 15: 'fast' in values is not a number"
        short_row "short_row (delay_3x2) on line 20: row 2 of values has length 1, expected 2"
        long_row "long_row (delay_3x2) on line 25: row 3 of values has length 3, expected 2"
        few_rows "few_rows (delay_3x2) on line 30: values has 2 rows, expected 3"
        no_values "no_values (delay_3x2) on line 35 has no values"
    } {
        lappend problems {*}[expect_error $type {liberty::table [liberty::group $cell $type delay_3x2]} $pattern]
    }
}

# Refuse broken files with the file name and line
foreach {name pattern} {
    missing "cannot read */absent.lib: no such file"
    unbalanced_brace "*/unbalanced_brace.lib:2: group library is never closed, a '\}' is missing"
    extra_brace "*/extra_brace.lib:7: '\}' without a matching '\{'"
    unbalanced_paren "*/unbalanced_paren.lib:4: '(' after capacitive_load_unit is never closed"
    unterminated_string "*/unterminated_string.lib:9: unterminated string"
    unterminated_comment "*/unterminated_comment.lib:4: unterminated comment"
    garbled "*/garbled.lib:4: cannot parse the statement 'area 12.9024'"
    not_library "*/not_library.lib:2: the top group is cell, not library"
} {
    set file [expr {$name eq "missing" ? "absent.lib" : "$name.lib"}]
    run_case $name "lappend problems {*}\[[list expect_error read [list liberty::read [file join $cases $file]] $pattern]\]"
}

# Read the kit's typical standard-cell Liberty
run_case kit_stdcell_typ {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return [list "PDK_ROOT is not set"]
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    if {![file isfile $path]} {
        return [list "no file $path"]
    }
    set start [clock milliseconds]
    set library [liberty::read $path]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "test_liberty: read [file tail $path] in [format %.2f $seconds] s"
    if {$seconds > 10} {
        lappend problems "reading took [format %.1f $seconds] s"
    }

    expect name [dict get $library name] sg13g2_stdcell_typ_1p20V_25C
    expect time_unit [liberty::attr $library time_unit] 1ns
    expect capacitive_load_unit [liberty::attr $library capacitive_load_unit] {1 pf}
    set inverter [liberty::group $library cell sg13g2_inv_1]
    expect "sg13g2_inv_1 area" [liberty::attr $inverter area] 5.4432
    set pin [liberty::group $inverter pin Y]
    expect "Y function" [liberty::attr $pin function] !(A)
    set timing [lindex [liberty::groups $pin timing] 0]
    expect "related pin" [liberty::attr $timing related_pin] A
    set table [liberty::table [lindex [liberty::groups $timing cell_rise] 0]]
    expect "cell_rise index_1 points" [llength [dict get $table index_1]] 7
    expect "cell_rise index_2 points" [llength [dict get $table index_2]] 7
    expect "cell_rise rows" [llength [dict get $table values]] 7
    foreach row [dict get $table values] {
        expect "cell_rise row length" [llength $row] 7
    }
}
