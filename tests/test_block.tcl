# FLANK block platform tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
set cases_dir [file join $root tests cases block]
set scratch_root [file join $root build tests block.[pid]]
file delete -force $scratch_root
require_env FLOW_HOME block
if {![file isfile [file join $root build dist flank_hv gds flank_hv.gds]]} {
    puts "fail: block/environment: the release folder build/dist/flank_hv is missing; run make first"
    exit 1
}

# Copy the release folder for one case; returns the copy
proc make_build {case} {
    global root scratch_root
    set library [file join $scratch_root $case library]
    if {![file isdirectory $library]} {
        file mkdir [file dirname $library]
        file copy [file join $root build dist flank_hv] $library
    }
    return $library
}

# Run one step of block.tcl; returns its exit status and its error line
proc run_block {case step arguments} {
    global root scratch_root
    set folder [file join $scratch_root $case]
    file mkdir $folder
    set output [file join $folder block.out]
    set errors [file join $folder block.err]
    return [run_said [list tclsh [file join $root scripts block.tcl] $step {*}$arguments] \
        $output $errors "block: error:*" "test_block: $case"]
}

# Options that take the case's release folder and put every output of a platform run into the case's folder
proc outputs {case} {
    global scratch_root
    set folder [file join $scratch_root $case]
    return [list -library [make_build $case] -out [file join $folder platform] \
        -netlist [file join $folder netlist flank_block.v]]
}

# Copy the overlay for one case and edit its config.mk; returns the overlay folder
#   edit is a command that takes the text of config.mk and returns the new text.
proc make_overlay {case edit} {
    global root scratch_root
    set overlay [file join $scratch_root $case overlay]
    file mkdir [file dirname $overlay]
    file copy [file join [make_build $case] orfs] $overlay
    set path [file join $overlay config.mk]
    write_text $path [{*}$edit [read_text $path]]
    return $overlay
}

# Drop one setting from a config.mk text
proc drop_setting {name text} {
    return [regsub -all -line "^export $name = .*\n" $text ""]
}

# Set one setting of a config.mk text to a value
proc set_setting {name value text} {
    return [regsub -all -line "^export $name = .*\$" $text "export $name = $value"]
}

# Read the instances of a netlist; returns a dict from instance name to its cell and pin connections
proc netlist_instances {path} {
    set instances [dict create]
    set name ""
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^\s*(\S+)\s+(\S+)\s*\($} $line -> cell name]} {
            dict set instances $name cell $cell
            dict set instances $name pins {}
        } elseif {$name ne "" && [regexp {^\s*\.(\w+)\((.*)\),?\s*$} $line -> pin net]} {
            dict set instances $name pins $pin $net
        } elseif {[regexp {^\s*\);} $line]} {
            set name ""
        }
    }
    return $instances
}

# Count the instances of each cell and the pins on each net
proc netlist_counts {instances} {
    set cells [dict create]
    set loads [dict create]
    dict for {name instance} $instances {
        dict incr cells [dict get $instance cell]
        dict for {pin net} [dict get $instance pins] {
            dict incr loads $net
        }
    }
    return [list $cells $loads]
}

# Name the net that a tie cell's output drives, or fail the case
proc tie_net {instances cell} {
    set nets {}
    dict for {name instance} $instances {
        if {[dict get $instance cell] eq $cell} {
            lappend nets [dict get $instance pins Y]
        }
    }
    if {[llength $nets] != 1} {
        error "[llength $nets] instances of $cell, expected 1"
    }
    return [lindex $nets 0]
}

# Find the constants that a netlist leaves in it
proc netlist_constants {path} {
    return [regexp -all -inline {[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ]+} [read_text $path]]
}

# Check a refused run: a failure, the message, and no platform or part of one left behind
proc check_refusal {case result pattern} {
    global scratch_root
    lassign $result status said
    set problems [expect_refusal $status $said $pattern]
    foreach name {platform platform.part} {
        if {[file exists [file join $scratch_root $case $name]]} {
            lappend problems "$name was left behind"
        }
    }
    return $problems
}

# Build the platform from the project's own views and RTL
proc case_good {case} {
    global scratch_root
    set result [run_block $case platform [outputs $case]]
    if {[lindex $result 0] != 0} {
        return [list "exit status [lindex $result 0]: [lindex $result 1]"]
    }
    set platform [file join $scratch_root $case platform]
    set problems {}

    # Expect the site and every cell in the one library LEF
    set lef [read_text [file join $platform lef flank_hv.lef]]
    if {[regexp -all {(?n)^SITE FlankHvSite$} $lef] != 1} {
        lappend problems "flank_hv.lef does not hold the site once"
    }
    foreach cell {INV_X1 BUF_X2 BUF_X3 BUFBD_X2 NAND2_X1 AOI21_X1 NOR2_X1 NOR3_X1 NAND4_X1 OAI21_X1 AOI22_X1 TIEHI TIELO TAP FILL} {
        if {[regexp -all "(?n)^MACRO $cell\$" $lef] != 1} {
            lappend problems "flank_hv.lef does not hold $cell once"
        }
    }
    if {![file isfile [file join $platform gds flank_hv.gds]]} {
        lappend problems "no flank_hv.gds"
    }

    # Expect FLANK's files in place of the kit's, and none of the kit's cells
    foreach name {config.mk make_tracks.tcl pdn.tcl tapcell.tcl template.tcl} {
        if {![file isfile [file join $platform $name]]} {
            lappend problems "no $name"
        }
    }
    if {[string first "FLANK" [read_text [file join $platform pdn.tcl]]] < 0} {
        lappend problems "pdn.tcl is the kit's"
    }
    set kit_files [concat [glob -nocomplain -directory [file join $platform lef] sg13g2_stdcell*] \
        [glob -nocomplain -directory [file join $platform lib] sg13g2*] \
        [glob -nocomplain -directory [file join $platform gds] sg13g2*]]
    if {[llength $kit_files] > 0} {
        lappend problems "kit cells copied: [join $kit_files {, }]"
    }

    # Expect the tie cells in the platform's config.mk
    set config [read_text [file join $platform config.mk]]
    foreach {setting cell} {TIEHI_CELL_AND_PORT TIEHI TIELO_CELL_AND_PORT TIELO} {
        if {![regexp "(?n)^export $setting = $cell Y\$" $config]} {
            lappend problems "config.mk does not set $setting to $cell Y"
        }
    }
    if {[string first SKIP_REPAIR_TIE_FANOUT $config] >= 0} {
        lappend problems "config.mk still skips the tie fan-out repair"
    }

    # Expect the cells of the RTL with plain names, and one tie cell of each kind
    set path [file join $scratch_root $case netlist flank_block.v]
    set instances [netlist_instances $path]
    lassign [netlist_counts $instances] cells loads
    set expected {INV_X1 32 NOR3_X1 16 NOR2_X1 8 OAI21_X1 8 BUF_X2 64 BUF_X3 32 BUFBD_X2 32 NAND2_X1 16 NAND4_X1 16
        AOI21_X1 16 AOI22_X1 16 TIEHI 1 TIELO 1}
    if {[lsort -stride 2 $cells] ne [lsort -stride 2 $expected]} {
        lappend problems "the netlist holds '$cells', expected '$expected'"
    }
    if {[string first "\\" [read_text $path]] >= 0} {
        lappend problems "the netlist keeps an escaped name"
    }

    # Expect 16 inputs tied high, 16 tied low, and no constant left
    foreach {cell count} {TIEHI 16 TIELO 16} {
        set driven [expr {[dict get $loads [tie_net $instances $cell]] - 1}]
        if {$driven != $count} {
            lappend problems "$cell drives $driven pins, expected $count"
        }
    }
    set constants [netlist_constants $path]
    if {[llength $constants] > 0} {
        lappend problems "the netlist keeps the constants [join $constants {, }]"
    }
    return $problems
}

# Tie the constant inputs and a constant output to one TIEHI and one TIELO
#   edit, if not empty, changes the overlay's config.mk, and arguments are
#   further options.
proc case_ties {case edit arguments} {
    global scratch_root cases_dir
    if {$edit ne ""} {
        lappend arguments -overlay [make_overlay $case $edit]
    }
    set result [run_block $case platform [concat [outputs $case] \
        [list -rtl [file join $cases_dir constants.v]] $arguments]]
    if {[lindex $result 0] != 0} {
        return [list "exit status [lindex $result 0]: [lindex $result 1]"]
    }
    set path [file join $scratch_root $case netlist flank_block.v]
    set instances [netlist_instances $path]
    set high [tie_net $instances TIEHI]
    set low [tie_net $instances TIELO]
    set problems {}

    # Expect each constant pin on its tie cell's net
    foreach {name pin net} [list u1 B $high u2 A2 $high u2 B $low] {
        set found [dict get $instances $name pins $pin]
        if {$found ne $net} {
            lappend problems "$name.$pin is on '$found', expected the net $net of the tie cell"
        }
    }
    if {$low ne "low" && ![regexp -line "^\\s*assign low = $low;\$" [read_text $path]]} {
        lappend problems "the output low is not driven by TIELO"
    }
    set constants [netlist_constants $path]
    if {[llength $constants] > 0} {
        lappend problems "the netlist keeps the constants [join $constants {, }]"
    }
    return $problems
}

# Refuse a tie cell or port that the overlay's config.mk or an option names wrongly
#   edit, if not empty, changes the overlay's config.mk, and arguments are
#   further options.
proc case_tie_refused {case edit arguments pattern} {
    global scratch_root
    if {$edit ne ""} {
        lappend arguments -overlay [make_overlay $case $edit]
    }
    set result [run_block $case platform [concat [outputs $case] $arguments]]
    set problems [check_refusal $case $result $pattern]
    if {[file exists [file join $scratch_root $case netlist flank_block.v]]} {
        lappend problems "a netlist was written"
    }
    return $problems
}

# Refuse RTL whose elaboration leaves a constant that no tie cell drives
proc case_constant_left {case file pattern} {
    global scratch_root
    set problems [case_rtl $case $file $pattern]
    if {[file exists [file join $scratch_root $case netlist flank_block.v]]} {
        lappend problems "a netlist was written"
    }
    return $problems
}

# Elaborate a generate loop into two instances with plain names
proc case_generate {case} {
    global scratch_root cases_dir
    set result [run_block $case platform [concat [outputs $case] \
        [list -rtl [file join $cases_dir two_inverters.v]]]]
    if {[lindex $result 0] != 0} {
        return [list "exit status [lindex $result 0]: [lindex $result 1]"]
    }
    set netlist [read_text [file join $scratch_root $case netlist flank_block.v]]
    set names [lsort [lmap {match name} [regexp -all -inline -line {^\s*INV_X1 (\S+)\s*\($} $netlist] {set name}]]
    if {$names ne {stage_0_u stage_1_u}} {
        return [list "instances named '$names', expected 'stage_0_u stage_1_u'"]
    }
    return {}
}

# Refuse a build folder that lacks one cell's LEF
proc case_missing_lef {case} {
    set build [make_build $case]
    file delete [file join $build lef INV_X1.lef]
    set result [run_block $case platform [concat [outputs $case] [list -library $build]]]
    return [check_refusal $case $result "*no LEF of INV_X1 at *INV_X1.lef*"]
}

# Refuse a LEF cut off before its macro ends
proc case_garbled_lef {case} {
    set build [make_build $case]
    set path [file join $build lef BUF_X2.lef]
    set text [read_text $path]
    write_text $path [string range $text 0 [expr {[string first "END BUF_X2" $text] - 1}]]
    set result [run_block $case platform [concat [outputs $case] [list -library $build]]]
    return [check_refusal $case $result "*BUF_X2.lef holds no MACRO BUF_X2*"]
}

# Refuse a cell drawn on another site
proc case_wrong_site {case} {
    set build [make_build $case]
    set path [file join $build lef TAP.lef]
    write_text $path [string map {"SITE FlankHvSite" "SITE CoreSite"} [read_text $path]]
    set result [run_block $case platform [concat [outputs $case] [list -library $build]]]
    return [check_refusal $case $result "*TAP does not stand on the site FlankHvSite*"]
}

# Refuse a Liberty that lacks one cell
proc case_liberty_lacks_cell {case} {
    set build [make_build $case]
    set path [lindex [lsort [glob -directory [file join $build lib] *_ss_*.lib]] 0]
    write_text $path [string map {"cell (BUF_X3)" "cell (BUF_X9)"} [read_text $path]]
    set result [run_block $case platform [concat [outputs $case] [list -library $build]]]
    return [check_refusal $case $result "*_ss_*.lib has no cell BUF_X3*"]
}

# Refuse RTL that is missing, garbled or instantiates a cell that the library lacks
proc case_rtl {case file pattern} {
    global cases_dir
    set result [run_block $case platform [concat [outputs $case] \
        [list -rtl [file join $cases_dir $file]]]]
    return [check_refusal $case $result $pattern]
}

# Refuse an overlay whose config.mk names a file that the platform lacks
proc case_config_names_missing {case} {
    global root scratch_root
    set overlay [file join $scratch_root $case overlay]
    file mkdir [file dirname $overlay]
    file copy [file join [make_build $case] orfs] $overlay
    set handle [open [file join $overlay config.mk] a]
    puts $handle "export FAST_LIB_FILES = \$(PLATFORM_DIR)/lib/nokit_fast.lib"
    close $handle
    set result [run_block $case platform [concat [outputs $case] [list -overlay $overlay]]]
    return [check_refusal $case $result "*names lib/nokit_fast.lib, which the platform lacks*"]
}

# Refuse a kit platform folder that does not exist
proc case_no_kit {case} {
    global scratch_root
    set result [run_block $case platform [concat [outputs $case] \
        [list -kit [file join $scratch_root $case absent]]]]
    return [check_refusal $case $result "*no ihp-sg13g2 platform at *absent*"]
}

# Refuse an unknown option
proc case_unknown_option {case} {
    set result [run_block $case platform [concat [outputs $case] [list -nokit 1]]]
    return [check_refusal $case $result "*unknown option -nokit*"]
}

# Fail a flow that stops on a platform that does not exist
proc case_flow_fails {case} {
    global scratch_root cases_dir
    set result [run_block $case flow [list -config [file join $cases_dir nokit config.mk] \
        -work [file join $scratch_root $case work]]]
    return [expect_refusal {*}$result "*OpenROAD-flow-scripts failed*"]
}

# Fail a flow that ends without writing the final database
proc case_flow_no_results {case} {
    global scratch_root cases_dir env
    set saved $env(FLOW_HOME)
    set env(FLOW_HOME) [file join $cases_dir flow_stub]
    set result [run_block $case flow [list -work [file join $scratch_root $case work]]]
    set env(FLOW_HOME) $saved
    return [expect_refusal {*}$result "*the flow wrote no 6_final.odb*"]
}

foreach {case body} {
    good {case_good good}
    generate {case_generate generate}
    missing_lef {case_missing_lef missing_lef}
    garbled_lef {case_garbled_lef garbled_lef}
    wrong_site {case_wrong_site wrong_site}
    liberty_lacks_cell {case_liberty_lacks_cell liberty_lacks_cell}
    unknown_cell {case_rtl unknown_cell unknown_cell.v \
        "*flank_block instantiates NAND3_X1, which is not a cell of the library*"}
    garbled_rtl {case_rtl garbled_rtl garbled.v "*garbled.v does not elaborate*"}
    name_clash {case_rtl name_clash name_clash.v "*the names u.1 and u_1 both become u_1*"}
    name_clash_escaped {case_rtl name_clash_escaped name_clash_escaped.v "*the names u?1* and u?1* both become u_1*"}
    missing_rtl {case_rtl missing_rtl absent.v "*no RTL at *absent.v*"}
    config_names_missing {case_config_names_missing config_names_missing}
    no_kit {case_no_kit no_kit}
    unknown_option {case_unknown_option unknown_option}
    ties {case_ties ties {} {}}
    tie_options {case_ties tie_options {drop_setting TIEHI_CELL_AND_PORT} \
        {-tiehi {TIEHI Y} -tielo {TIELO Y}}}
    tie_config_missing_cell {case_tie_refused tie_config_missing_cell \
        {set_setting TIEHI_CELL_AND_PORT {NOTIE Y}} {} \
        "*config.mk names the tie cell NOTIE in TIEHI_CELL_AND_PORT, which is not a cell of the library*"}
    tie_option_missing_cell {case_tie_refused tie_option_missing_cell {} {-tielo {NOTIE Y}} \
        "*the option -tielo names the tie cell NOTIE in TIELO_CELL_AND_PORT, which is not a cell of the library*"}
    tie_missing_port {case_tie_refused tie_missing_port \
        {set_setting TIELO_CELL_AND_PORT {TIELO Q}} {} \
        "*names TIELO Q in TIELO_CELL_AND_PORT, but TIELO has no output Q*"}
    tie_high_is_low {case_tie_refused tie_high_is_low {} {-tiehi {TIELO Y}} \
        "*names TIELO Y in TIEHI_CELL_AND_PORT, but Y of TIELO is not constant 1*"}
    tie_low_is_high {case_tie_refused tie_low_is_high {} {-tielo {TIEHI Y}} \
        "*names TIEHI Y in TIELO_CELL_AND_PORT, but Y of TIEHI is not constant 0*"}
    tie_logic_cell {case_tie_refused tie_logic_cell {} {-tiehi {INV_X1 Y}} \
        "*names INV_X1 Y in TIEHI_CELL_AND_PORT, but Y of INV_X1 is not constant 1*"}
    tie_no_output {case_tie_refused tie_no_output {} {-tielo {TAP Y}} \
        "*names TAP Y in TIELO_CELL_AND_PORT, but TAP has no output Y*"}
    tie_config_unset {case_tie_refused tie_config_unset {drop_setting TIELO_CELL_AND_PORT} {} \
        "*config.mk sets no TIELO_CELL_AND_PORT*"}
    tie_config_twice {case_tie_refused tie_config_twice \
        {set_setting TIEHI_CELL_AND_PORT "TIEHI Y\nexport TIEHI_CELL_AND_PORT ?= TIEHI Y"} {} \
        "*config.mk sets TIEHI_CELL_AND_PORT 2 times*"}
    tie_config_one_word {case_tie_refused tie_config_one_word \
        {set_setting TIEHI_CELL_AND_PORT TIEHI} {} \
        "*TIEHI_CELL_AND_PORT is 'TIEHI', expected a cell and its output*"}
    tie_config_three_words {case_tie_refused tie_config_three_words \
        {set_setting TIELO_CELL_AND_PORT {TIELO Y Y}} {} \
        "*TIELO_CELL_AND_PORT is 'TIELO Y Y', expected a cell and its output*"}
    constant_x {case_constant_left constant_x constant_x.v \
        "*the pin u1.B is left on the constant 1'hx, which no tie cell drives*"}
    constant_z {case_constant_left constant_z constant_z.v \
        "*the pin u1.B is left on the constant 1'hz, which no tie cell drives*"}
    constant_port {case_constant_left constant_port constant_port.v \
        "*the net spare is left on the constant 1'hx, which no tie cell drives*"}
    flow_fails {case_flow_fails flow_fails}
    flow_no_results {case_flow_no_results flow_no_results}
} {
    puts "test_block: case $case"
    flush stdout
    if {[catch {eval $body} problems]} {
        set problems [list "the case crashed: $problems"]
    }
    report_case block $case $problems
}

file delete -force $scratch_root
