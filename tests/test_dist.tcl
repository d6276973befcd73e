# Release folder tests

# Find the project, the folder writer, the CDL writer and the kit's LVS
source [file join [file dirname [file normalize [info script]]] common.tcl]
set pdk_root [require_env PDK_ROOT dist]
set python [require_env PYTHON_EXE dist]
set dist [file join $root scripts dist.tcl]
set cdl_script [file join $root scripts cdl.tcl]
set kit_lvs [file join $pdk_root ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
set scratch_root [file join $root build tests dist.[pid]]
set start [clock milliseconds]
set most_runs 4
set cells {INV_X1 BUF_X2 BUF_X3 BUFBD_X2 NAND2_X1 AOI21_X1 NOR2_X1 NOR3_X1 NAND4_X1 OAI21_X1 AOI22_X1 TIEHI TIELO TAP FILL}
file delete -force $scratch_root
file mkdir $scratch_root

# Require the built cells
require_built_gds dist $cells

# Write the folder, then one from a build folder that lacks a view
set folder [file join $scratch_root flank_hv]
set output [file join $scratch_root dist.out]
set status [run_status [list [info nameofexecutable] $dist $folder {*}$cells] $output $output.err]
set problems {}
if {$status != 0} {
    lappend problems "dist.tcl exited with status $status: [string trim [read_text $output]]"
}
set expected [list cdl/flank_hv.cdl gds/flank_hv.gds verilog/flank_hv.v lef/flank_hv_site.lef \
    lib/flank_hv_tt_3p30V_25C.lib lib/flank_hv_ss_3p00V_125C.lib lib/flank_hv_ff_3p60V_m40C.lib \
    {*}[lmap cell $cells {set cell lef/$cell.lef}] \
    {*}[lmap name {config.mk make_tracks.tcl pdn.tcl tapcell.tcl template.tcl make_platform.tcl} {set name orfs/$name}] \
    doc/cells.rst]
foreach file $expected {
    if {![file isfile [file join $folder $file]] || [file size [file join $folder $file]] == 0} {
        lappend problems "the folder has no $file"
    }
}
set written [lmap path [glob -nocomplain -directory $folder */*] {file join [file tail [file dirname $path]] [file tail $path]}]
if {[lsort $written] ne [lsort $expected]} {
    lappend problems "the folder holds {[lsort $written]}, expected {[lsort $expected]}"
}
report_case dist written $problems
if {[llength $problems] > 0} {
    exit 1
}

set partial [file join $scratch_root partial_build]
foreach kind {gds lef lib verilog} {
    file mkdir [file join $partial $kind]
    foreach path [glob -directory [file join $root build $kind] *] {
        file copy $path [file join $partial $kind]
    }
}
file delete [file join $partial lib flank_hv_ss_3p00V_125C.lib]
lassign [run_said [list [info nameofexecutable] $dist -build $partial [file join $scratch_root partial] {*}$cells] \
    $output $output.err "dist: FAIL*" "test_dist: missing_view"] status said
set said [lindex [split [string trim [read_text $output]] "\n"] end]
report_case dist missing_view [concat [expect_refusal $status $said "*the lib view *flank_hv_ss_3p00V_125C.lib is missing*"] \
    [expr {[file exists [file join $scratch_root partial]] ? [list "a partial folder was written"] : {}}]]

# Compare two delays of the cell table with a hand reading of the Liberty tables
#   INV_X1's tables hold 0.1 ns and 0.02 pF as a point; BUF_X3's loads are 0.003 and 0.03 pF around
#   0.02 pF, so its delay is read by hand between them. Each is the slower of cell_rise and cell_fall.
source [file join $root scripts liberty.tcl]
set library [liberty::read [file join $folder lib flank_hv_tt_3p30V_25C.lib]]
proc hand_delay {library cell} {
    set timing [lindex [liberty::groups [liberty::group [liberty::group $library cell $cell] pin Y] timing] 0]
    set worst 0.0
    foreach kind {cell_rise cell_fall} {
        set table [liberty::table [lindex [liberty::groups $timing $kind] 0]]
        set row [lindex [dict get $table values] [lsearch -real [dict get $table index_1] 0.1]]
        set loads [dict get $table index_2]
        set high [lsearch -real -bisect $loads 0.02]
        if {[lindex $loads $high] == 0.02} {
            set value [lindex $row $high]
        } else {
            set x0 [lindex $loads $high]
            set x1 [lindex $loads [expr {$high + 1}]]
            set y0 [lindex $row $high]
            set y1 [lindex $row [expr {$high + 1}]]
            set value [expr {$y0 + (0.02 - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
        }
        puts "test_dist: $cell $kind at 0.1 ns and 0.02 pF by hand: [format %.1f [expr {$value * 1000}]] ps"
        set worst [expr {max($worst, $value)}]
    }
    return [format %.0f [expr {$worst * 1000}]]
}
set table_text [read_text [file join $folder doc cells.rst]]
set problems {}
foreach cell {INV_X1 BUF_X3} {
    set delay [hand_delay $library $cell]
    set pattern [format {\* - %s\n(?:     - [^\n]*\n){4}     - from A %s\n} $cell $delay]
    if {![regexp $pattern $table_text]} {
        lappend problems "the table does not give $cell a delay from A of $delay ps"
    }
}
report_case dist cell_table $problems

# Refuse a cell table from a LEF folder that lacks a cell or a SIZE, a cell off the site, and a garbled Liberty
set cells_doc [file join $root scripts cells_doc.tcl]
set tt [file join $folder lib flank_hv_tt_3p30V_25C.lib]
foreach {name edit liberty pattern} [list \
    table_no_lef {file delete [file join $lef_case INV_X1.lef]} $tt "*no LEF of INV_X1 at *" \
    table_no_size {write_text [file join $lef_case TAP.lef] [regsub {SIZE[^;]*;} [read_text [file join $lef_case TAP.lef]] ""]} \
        $tt "*TAP.lef has no SIZE*" \
    table_off_site {write_text [file join $lef_case TAP.lef] [string map {"SIZE 0.960" "SIZE 0.965"} [read_text [file join $lef_case TAP.lef]]]} \
        $tt "*TAP is 0.965 um wide, no whole number of 0.48 um sites*" \
    table_garbled_liberty {} [file join $scratch_root garbled.lib] "*cannot read *garbled.lib*" \
] {
    set lef_case [file join $scratch_root $name.lef]
    file copy [file join $folder lef] $lef_case
    eval $edit
    write_text [file join $scratch_root garbled.lib] "library (x) \{ cell (INV_X1) \{
"
    lassign [run_said [list [info nameofexecutable] $cells_doc $liberty $lef_case [file join $scratch_root $name.rst]] \
        $output $output.err "cells_doc: FAIL*" "test_dist: $name"] status said
    set said [lindex [split [string trim [read_text $output]] "\n"] end]
    report_case dist $name [expect_refusal $status $said $pattern]
}

# Draw every cell of the folder and the routed block, and count each picture's colours
#   A picture all in one colour is blank. The platform's layer colours come from the kit's platform.
set pictures [file join $root scripts pictures.py]
set layers [file join [require_env FLOW_HOME dist] platforms ihp-sg13g2 sg13g2.lyp]
set block_gds [file join $root build block results ihp-sg13g2 flank_block base 6_final.gds]
set picture_dir [file join $scratch_root pictures]
set counter {
import sys
import klayout.lay as lay
for path in sys.argv[1:]:
    picture = lay.PixelBuffer.read_png(path)
    pixels = {picture.pixel(x, y) for y in range(0, picture.height(), 4) for x in range(0, picture.width(), 4)}
    print(path.split("/")[-1], picture.width(), picture.height(), len(pixels))
}
set problems {}
foreach command [list [list $python $pictures --cells [file join $folder gds flank_hv.gds] $layers $picture_dir 300] \
        [list $python $pictures $block_gds $layers [file join $picture_dir flank_block.png] 600]] {
    if {[run_status $command $output $output.err] != 0} {
        lappend problems "pictures.py failed: [string trim [read_text $output.err]]"
    }
}
set wanted [lsort [concat [lmap cell $cells {set cell $cell.png}] flank_block.png]]
set found [lsort [lmap path [glob -nocomplain -directory $picture_dir *.png] {file tail $path}]]
if {$found ne $wanted} {
    lappend problems "the pictures are {$found}, expected {$wanted}"
} elseif {[run_status [list $python -c $counter {*}[lmap name $found {file join $picture_dir $name}]] $output $output.err] != 0} {
    lappend problems "cannot read the pictures: [string trim [read_text $output.err]]"
} else {
    foreach line [split [string trim [read_text $output]] "\n"] {
        lassign $line name width height count
        puts "test_dist: $name is $width by $height pixels in $count colours"
        if {$count < 2} {
            lappend problems "$name is blank"
        }
    }
}
report_case dist pictures $problems

# Refuse a missing layout, a layout with no single top cell, an empty cell and a cell whose picture is blank
#   HIDDEN draws only on layer 255/0, which the kit's layer colours do not show.
set empty [file join $scratch_root empty.gds]
set hidden [file join $scratch_root hidden.gds]
set status [run_status [list $python -c "import klayout.db as db\nl = db.Layout()\nl.create_cell('EMPTY')\nl.write('$empty')\nl = db.Layout()\nc = l.create_cell('HIDDEN')\nc.shapes(l.layer(255, 0)).insert(db.Box(0, 0, 1000, 1000))\nl.write('$hidden')"] \
    $output $output.err]
foreach {name arguments pattern} [list \
    picture_no_gds [list [file join $scratch_root missing.gds] $layers [file join $picture_dir none.png]] "*no file *missing.gds*" \
    picture_two_tops [list [file join $folder gds flank_hv.gds] $layers [file join $picture_dir none.png]] "*has no single top cell*" \
    picture_empty [list $empty $layers [file join $picture_dir none.png]] "*EMPTY of *empty.gds is empty*" \
    picture_blank [list $hidden $layers [file join $picture_dir hidden.png]] "*hidden.png is blank*" \
] {
    lassign [run_said [list $python $pictures {*}$arguments] $output $output.err "pictures: *" "test_dist: $name"] status said
    report_case dist $name [expect_refusal $status $said $pattern]
}

# Make the platform with the folder's own script, as a user would, and refuse a kit that is not there
set flow_home [require_env FLOW_HOME dist]
set maker [file join $folder orfs make_platform.tcl]
set platform_out [file join $scratch_root platform]
lassign [run_said [list [info nameofexecutable] $maker $platform_out] $output $output.err "platform: error:*" \
    "test_dist: make_platform"] status said
set problems {}
if {$status != 0} {
    lappend problems "make_platform.tcl exited with status $status: $said"
}
foreach file {config.mk template.tcl lef/flank_hv.lef lef/sg13g2_tech.lef gds/flank_hv.gds lib/flank_hv_tt_3p30V_25C.lib} {
    if {![file isfile [file join $platform_out $file]]} {
        lappend problems "the platform has no $file"
    }
}
foreach {kind pattern} {lef sg13g2_stdcell* lib sg13g2* gds sg13g2*} {
    if {[llength [glob -nocomplain -directory [file join $platform_out $kind] $pattern]] > 0} {
        lappend problems "the platform keeps the kit's cells in $kind/"
    }
}
if {[file exists [file join $platform_out make_platform.tcl]]} {
    lappend problems "the platform holds the script that made it"
}
report_case dist make_platform $problems
set absent [file join $scratch_root absent]
lassign [run_said [list [info nameofexecutable] $maker -kit $absent [file join $scratch_root platform_no_kit]] \
    $output $output.err "platform: error:*" "test_dist: make_platform_no_kit"] status said
report_case dist make_platform_no_kit [expect_refusal $status $said "*no ihp-sg13g2 platform at $absent*"]

# Refuse a CDL or LEF that differs from the schematics
#   Each case edits a copy of the folder's CDL or of its LEF folder.
set cdl [file join $folder cdl flank_hv.cdl]
set cdl_text [read_text $cdl]
set lef_dir [file join $folder lef]
proc check_copy {name cdl_text lef_edit pattern} {
    global scratch_root cdl_script lef_dir cells
    set copy [file join $scratch_root $name.cdl]
    write_text $copy $cdl_text
    set lef_copy $lef_dir
    if {$lef_edit ne ""} {
        set lef_copy [file join $scratch_root $name.lef]
        file copy $lef_dir $lef_copy
        lassign $lef_edit file from to
        write_text [file join $lef_copy $file] [string map [list $from $to] [read_text [file join $lef_copy $file]]]
    }
    set output [file join $scratch_root $name.out]
    set status [run_status [list [info nameofexecutable] $cdl_script -check $copy $lef_copy {*}$cells] $output $output.err]
    set said [lindex [split [string trim [read_text $output]] "\n"] end]
    puts "test_dist: $name: exit status $status, $said"
    if {$pattern eq ""} {
        return [expr {$status == 0 ? {} : [list "exit status $status: $said"]}]
    }
    return [expect_refusal $status $said $pattern]
}
set inverter "\n.SUBCKT INV_X1 A Y VDD VSS\n"
foreach {name text lef_edit pattern} [list \
    cdl_matches $cdl_text "" "" \
    cdl_missing_cell [regsub {\n\.SUBCKT INV_X1 .*?\.ENDS\n} $cdl_text "\n"] "" "*has no subcircuit INV_X1*" \
    cdl_garbled [string map [list $inverter "$inverter+ stray words\n"] $cdl_text] "" "*cannot read '+ stray words'*" \
    cdl_port_order [string map [list $inverter "\n.SUBCKT INV_X1 Y A VDD VSS\n"] $cdl_text] "" \
        "*INV_X1 has the ports {Y A VDD VSS}, not the inputs, then Y*" \
    cdl_width [string map {"MN Y A VSS VSS sg13_hv_nmos m=1 w=1.0u" "MN Y A VSS VSS sg13_hv_nmos m=1 w=1.01u"} $cdl_text] "" \
        "*INV_X1 has the devices*in the CDL and*in its schematic*" \
    cdl_x_element [string map {"MN Y A VSS VSS sg13_hv_nmos" "XMN Y A VSS VSS sg13_hv_nmos"} $cdl_text] "" \
        "*INV_X1 has the device XMN in the CDL, which is no M element*" \
    cdl_bad_length [string map {"MP Y A VDD VDD sg13_hv_pmos m=1 w=2.0u" "MP Y A VDD VDD sg13_hv_pmos m=1 w=2.0q"} $cdl_text] "" \
        "*cannot read the length '2.0q'*" \
    cdl_lef_pins $cdl_text {INV_X1.lef "PIN A" "PIN AN"} "*INV_X1 has the ports {A VDD VSS Y} in the CDL and the pins {AN VDD VSS Y} in its LEF*" \
] {
    report_case dist $name [check_copy $name $text $lef_edit $pattern]
}

# Read the Verilog and the Liberty with Yosys, and compare the kit's LVS of a row of every cell with both netlist forms
#   The schematics call the kit's models as X subcircuits, which gives run_lvs.py no reference circuit.
set xform [file join $scratch_root xform.cdl]
write_text $xform [join [lmap cell $cells {read_text [file join $root cells $cell $cell.spice]}] "\n"]
set runs {}
foreach {name netlist judge} [list kit_lvs_cdl $cdl judge_kit_lvs kit_lvs_x_form $xform judge_kit_lvs_mismatch] {
    set out_dir [file join $scratch_root $name]
    set status [run_status [list $python [file join $root tests cases dist lvs_array.py] $out_dir $netlist TAP \
        {*}[lmap cell $cells {file join $root build gds $cell.gds}]] [file join $scratch_root $name.array.out] \
        [file join $scratch_root $name.array.err]]
    if {$status != 0} {
        report_case dist $name [list "lvs_array.py exited with status $status: [string trim [read_text [file join $scratch_root $name.array.err]]]"]
        continue
    }
    lappend runs $name [list $python $kit_lvs --layout=[file join $out_dir row.gds] --netlist=[file join $out_dir row.cdl] \
        --run_dir=[file join $out_dir run] --topcell=LVS_ROW] "" $judge
}
lappend runs yosys_verilog [list yosys -q -p "read_verilog [file join $folder verilog flank_hv.v]; hierarchy -check"] "" judge_yosys
foreach lib [glob -directory [file join $folder lib] *.lib] {
    lappend runs yosys_[file rootname [file tail $lib]] [list yosys -q -p "read_liberty -lib $lib"] "" judge_yosys
}

# Judge a Yosys run, which must end with status 0 and no error
proc judge_yosys {status output} {
    set problems {}
    if {$status != 0} {
        lappend problems "yosys exited with status $status: [string trim $output]"
    }
    if {[string match -nocase "*error*" $output]} {
        lappend problems "yosys said '[string trim $output]'"
    }
    return $problems
}
run_queued test_dist dist $runs $most_runs

# Remove the scratch folder
finish_test test_dist {} $scratch_root $start
