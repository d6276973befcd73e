# Kit-findings tests

# Find the project and the script's procedures
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts kit_findings.tcl]
set cases [file join $root tests cases kit_findings]

# Run a script that must fail with a message matching a pattern, and print the verdict
proc refused {label script pattern} {
    set problems [uplevel 1 [list expect_error $label $script $pattern]]
    puts "test_kit_findings: $label: [expr {[llength $problems] == 0 ? "refused as expected" : [join $problems {; }]}]"
    return $problems
}

# Compare a value with an exact one
proc equal {label value expected} {
    if {$value ne $expected} {
        return [list "$label is '$value', expected '$expected'"]
    }
    return {}
}

# Read the LEF sizes, and refuse a missing LEF and one with no SIZE
set problems [equal sizes [kit_findings::lef_sizes [file join $cases two.lef]] {PAD_A {80.000 180.000} FILLER_B {20.000 180.000}}]
lappend problems {*}[refused missing_lef {kit_findings::lef_sizes [file join $cases missing.lef]} "*cannot read the LEF*"]
lappend problems {*}[refused no_size {kit_findings::lef_sizes [file join $cases no_size.lef]} "*gives no MACRO with a SIZE*"]
report_case kit_findings lef_sizes $problems

# Take widths as in the LEF, and refuse one 1 nm off either way and a cell that the LEF lacks
set sizes [kit_findings::lef_sizes [file join $cases two.lef]]
set problems {}
if {[catch {kit_findings::check_pitch {PAD_A 80.000 FILLER_B 20.0} $sizes} message]} {
    lappend problems "widths as in the LEF refused: $message"
}
lappend problems {*}[refused wide {kit_findings::check_pitch {PAD_A 80.001} $sizes} "*PAD_A is 80.001 um wide*80.000 um in the LEF*"]
lappend problems {*}[refused narrow {kit_findings::check_pitch {FILLER_B 19.999} $sizes} "*FILLER_B is 19.999 um wide*"]
lappend problems {*}[refused unknown {kit_findings::check_pitch {PAD_C 80.0} $sizes} "*the LEF has no MACRO PAD_C*"]
report_case kit_findings pitch $problems

# Read a harness output with markers, and refuse every run or line that cannot be read
set good {flank: running well_tie on build/kit_findings/lib.gds (FLANK_LIBRARY)
flank: well_tie took 7.1 s
flank: domain line: c2p takes the range up to vdd, because the Liberty says so
flank: floating_well in PAD_A at (40.000, 33.500) NWell on net guard
flank: floating_substrate in FILLER_B at (1.000, 2.000) PWell on net $3
flank: well_tie found 2 markers on build/kit_findings/lib.gds}
set problems [equal markers [kit_findings::read_output good 1 $good] \
    {{floating_well PAD_A 40.000 33.500 {NWell on net guard}} {floating_substrate FILLER_B 1.000 2.000 {PWell on net $3}}}]
set clean "flank: running well_tie on build/kit_findings/lib.gds (FLANK_LIBRARY)\nflank: well_tie found nothing on build/kit_findings/lib.gds; categories a, b are empty"
lappend problems {*}[equal clean [kit_findings::read_output clean 0 $clean] {}]
lappend problems {*}[refused cannot_judge {kit_findings::read_output judged 2 "flank: cannot judge: no GDS"} \
    "*judged cannot be judged (exit status 2): flank: cannot judge: no GDS*"]
lappend problems {*}[refused stray_line {kit_findings::read_output stray 1 "$good\nsomething else"} \
    "*stray printed a line that cannot be read: 'something else'*"]
lappend problems {*}[refused no_verdict {kit_findings::read_output quiet 0 "flank: well_tie took 7.1 s"} \
    "*quiet printed no verdict line*"]
lappend problems {*}[refused short_count {kit_findings::read_output short 1 [string map {"found 2" "found 3"} $good]} \
    "*short says 3 markers but prints 2*"]
lappend problems {*}[refused status_without_markers {kit_findings::read_output odd 1 $clean} \
    "*odd exited with status 1 but found 0 markers*"]
lappend problems {*}[refused markers_without_status {kit_findings::read_output odd 0 $good} \
    "*odd exited with status 0 but found 2 markers*"]
report_case kit_findings read_output $problems

# Charge the markers on a segment's cells to the segment, a region merged across two of them once
set segment {flank: running well_tie on build/kit_findings/lib.gds (FLANK_LIBRARY)
flank: floating_well in SEG/PAD_A at (40.000, 33.500) NWell on net guard
flank: floating_well in SEG/FILLER_B at (40.000, 33.500) NWell on net guard
flank: floating_substrate in SEG/FILLER_B at (1.000, 2.000) PWell on net $3
flank: floating_substrate in SEG at (5.000, 2.000) PWell on net $4
flank: well_tie found 4 markers on build/kit_findings/lib.gds}
set problems [equal segment [kit_findings::read_output segment 1 $segment] \
    [list {floating_well SEG 40.000 33.500 {NWell on net guard}} {floating_substrate SEG 1.000 2.000 {PWell on net $3}} \
        {floating_substrate SEG 5.000 2.000 {PWell on net $4}}]]
report_case kit_findings read_output_segment $problems

# Count markers per cell and category
set problems [equal counts [kit_findings::count_markers {{a X 0 0 t} {b X 0 0 t} {a X 1 1 t} {a Y 0 0 t}}] \
    {X {a 2 b 1} Y {a 1}}]
report_case kit_findings count_markers $problems

# Name the neighbour that ties a guard ring, with the filler and the supply pad each tying alone
set counts {
    P1 {floating_well 1} P1__IOPadVdd {floating_well 1}
    P2 {floating_well 1} P2__Filler4000 {floating_well 1}
    P3 {floating_well 1} P3__Filler4000 {floating_well 1} P3__IOPadVdd {floating_well 2}
    P5 {floating_well 1}
}
set problems [equal rows [kit_findings::segment_rows {P1 P2 P3 P4 P5} $counts] [lrange {
    {P1 1 0 1 sg13g2_Filler4000} {P2 1 1 0 sg13g2_IOPadVdd} {P3 1 1 2 none} {P4 0 0 0 {tied alone}}
    {P5 1 0 0 {sg13g2_Filler4000, sg13g2_IOPadVdd}}} 0 end]]
report_case kit_findings segment_rows $problems

# Write a page, and refuse a category without a note, a note of no known kind and a stale note
set libraries [list lib Lib {PAD_A {0 0} FILLER_B {100 0}} [list well_tie [kit_findings::read_output good 1 $good]]]
set notes {{lib well_tie floating_well} {* convention {A ring.}} {lib well_tie floating_substrate} {* limit {A grid.}}}
set problems {}
if {[catch {kit_findings::write_page "These counts come from the run of now." $libraries $notes {} {}} page]} {
    lappend problems "the page was not written: $page"
} else {
    foreach wanted {{*``floating_well`` in 1 cell (1 marker) is a difference of convention.*in PAD_A at*(40.000, 33.500)*}
            {*``floating_substrate`` in 1 cell (1 marker) is a limit of the deck.*in FILLER_B at*(-99.000, 2.000)*}
            {*   * - PAD_A*     - 0*     - 1*}} {
        if {![string match $wanted $page]} {
            lappend problems "the page lacks '$wanted'"
        }
    }
}
lappend problems {*}[refused no_note {kit_findings::write_page run $libraries [lrange $notes 0 1] {} {}} \
    "*well_tie on lib gives floating_substrate, which*has no note for*"]
lappend problems {*}[refused bad_kind {kit_findings::write_page run $libraries \
    [list {lib well_tie floating_well} {* worry {A ring.}} {*}[lrange $notes 2 3]] {} {}} "*is of kind 'worry'*"]
lappend problems {*}[refused stale_note {kit_findings::write_page run $libraries \
    [list {*}$notes {lib well_tie wrong_rail} {* hazard {Gone.}}] {} {}} "*note for lib well_tie wrong_rail, which no longer fires*"]
lappend problems {*}[refused stale_pattern {kit_findings::write_page run $libraries \
    [list {lib well_tie floating_well} {PAD_* convention {A ring.} NONE_* hazard {None.}} {*}[lrange $notes 2 3]] {} {}} \
    "*note for lib well_tie floating_well on NONE_* matches no marker*"]
lappend problems {*}[refused unmatched_cell {kit_findings::write_page run $libraries \
    [list {lib well_tie floating_well} {NONE_* convention {A ring.}} {*}[lrange $notes 2 3]] {} {}} \
    "*note for lib well_tie floating_well on NONE_* matches no marker*"]
set two_cells [list lib Lib {PAD_A {0 0} FILLER_B {100 0}} \
    [list well_tie {{floating_well PAD_A 1 1 t} {floating_well FILLER_B 2 2 t}}]]
lappend problems {*}[refused cell_left_over {kit_findings::write_page run $two_cells \
    {{lib well_tie floating_well} {PAD_* convention {A ring.}}} {} {}} \
    "*notes for lib well_tie floating_well match no pattern of FILLER_B*"]
set by_text {{lib well_tie floating_well} {{* NWell on net guard} hazard {A guard.}}
    {lib well_tie floating_substrate} {* limit {A grid.}}}
if {[catch {kit_findings::write_page run $libraries $by_text {} {}} page]} {
    lappend problems "patterns on the text: $page"
} elseif {![string match "*``floating_substrate``*limit*``floating_well`` in 1 cell (1 marker) is a hazard*A guard.*" $page]} {
    lappend problems "patterns on the text did not pick the notes"
}
report_case kit_findings write_page $problems

# Read the HBT headroom deck's counts, and refuse a log without the judged count, with two, or garbled
set scratch [file join $root build tests kit_findings_hbt.[pid]]
file mkdir $scratch
set log_lines {
    {hbt_headroom: 0 npn13G2 judged against 1.4 V}
    {hbt_headroom: npn13G2v $1 in HBT_CASE at (3.870, 3.600): not judged, because its minimum BVCEO is 2.2 V (process specification section 3.3)}
    {hbt_headroom: 1 npn13G2v not judged}
}
write_text [file join $scratch good.log] "[join $log_lines \n]\nflank: finished, 0 markers\n"
write_text [file join $scratch none.log] "[join [lrange $log_lines 1 end] \n]\n"
write_text [file join $scratch twice.log] "[join [list {*}$log_lines [lindex $log_lines 0]] \n]\n"
write_text [file join $scratch garbled.log] "hbt_headroom: no npn13G2 judged against 1.4 V\n"
set problems [equal counts [kit_findings::hbt_counts [file join $scratch good.log]] {0 {npn13G2v 1}}]
lappend problems {*}[refused hbt_missing_log {kit_findings::hbt_counts [file join $scratch missing.log]} \
    "*cannot read the HBT headroom log*"]
lappend problems {*}[refused hbt_no_count {kit_findings::hbt_counts [file join $scratch none.log]} \
    "*none.log gives 0 counts of npn13G2 judged, expected one*"]
lappend problems {*}[refused hbt_two_counts {kit_findings::hbt_counts [file join $scratch twice.log]} \
    "*twice.log gives 2 counts of npn13G2 judged, expected one*"]
lappend problems {*}[refused hbt_garbled {kit_findings::hbt_counts [file join $scratch garbled.log]} \
    "*cannot read the line 'hbt_headroom: no npn13G2 judged against 1.4 V'*"]
file delete -force $scratch

# Write the HBT headroom deck's counts on the page, and refuse a library without them
set hbt_libraries [list lib Lib {PAD_A {0 0}} [list hbt_headroom {}]]
if {[catch {kit_findings::write_page run $hbt_libraries {} {} {lib {0 {}}}} page]} {
    lappend problems "the HBT page was not written: $page"
} elseif {![string match "*HBT headroom deck*The HBT headroom deck judges 0 npn13G2 transistors against*finds no npn13G2l, npn13G2v or pnpMPA.*finds nothing in the 1 placed cells.*" $page]} {
    lappend problems "the page does not give 0 npn13G2 judged: $page"
}
if {[catch {kit_findings::write_page run $hbt_libraries {} {} {lib {2 {pnpMPA 1}}}} page]} {
    lappend problems "the HBT page with counts was not written: $page"
} elseif {![string match "*judges 2 npn13G2 transistors against*counts without judging them*1 pnpMPA transistor.*" $page]} {
    lappend problems "the page does not give 2 judged and 1 pnpMPA"
}
lappend problems {*}[refused hbt_counts_missing {kit_findings::write_page run $hbt_libraries {} {} {}} \
    "*the HBT headroom deck's counts on lib are missing*"]
report_case kit_findings hbt_counts $problems

# Compare pages without their run lines, and find a changed count
set committed "Kit\nThese counts come from the run of 2026-12-20 on commit abc.\n   * - X\n     - 3\n"
set same "Kit\nThese counts come from the run of 2026-12-21 on commit def.\n   * - X\n     - 3\n"
set changed "Kit\nThese counts come from the run of 2026-12-20 on commit abc.\n   * - X\n     - 4\n"
set problems [equal same [kit_findings::compare $committed $same] {}]
lappend problems {*}[equal changed [kit_findings::compare $committed $changed] \
    [list "line 3: committed '     - 3', this run '     - 4'"]]
lappend problems {*}[equal shorter [llength [kit_findings::compare $committed "Kit\n"]] 2]
report_case kit_findings compare $problems

# Run commands two at a time, count one that cannot start as ended, and refuse its output
set scratch [file join $root build tests kit_findings.[pid]]
file mkdir $scratch
set kit_findings::out_dir $scratch
array unset kit_findings::statuses
write_text [file join $scratch one.tcl] "puts one\n"
write_text [file join $scratch two.tcl] "puts two\n"
kit_findings::run_all [list first [list [info nameofexecutable] [file join $scratch one.tcl]] \
    missing [list [file join $scratch none]] last [list [info nameofexecutable] [file join $scratch two.tcl]]]
set problems [equal first $kit_findings::statuses(first) 0]
lappend problems {*}[equal last $kit_findings::statuses(last) 0]
lappend problems {*}[equal output [string trim $kit_findings::outputs(last)] two]
if {![string match "not started*" $kit_findings::statuses(missing)]} {
    lappend problems "the missing command has the status '$kit_findings::statuses(missing)'"
}
lappend problems {*}[refused not_started {kit_findings::read_output missing $kit_findings::statuses(missing) ""} \
    "*missing cannot be judged (exit status not started*"]
file delete -force $scratch
report_case kit_findings run_all $problems
