# Shared procedures of the FLANK unit tests

set root [file normalize [file join [file dirname [info script]] ..]]

# Read an environment variable that a test needs, or fail the test file
proc require_env {name prefix} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "fail: $prefix/environment: $name is not set"
        exit 1
    }
    return $env($name)
}

# Name the kit's magicrc
proc kit_magicrc {prefix} {
    set pdk_root [require_env PDK_ROOT $prefix]
    return [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}

# Run a command with no input, its output and errors into files; returns its exit status
#   A command that cannot start at all raises an error rather than a status.
proc run_status {command output errors} {
    set status 0
    if {[catch {exec {*}$command < /dev/null > $output 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "could not run [lindex $command 0]: $message"
        }
        set status [lindex $code 2]
    }
    return $status
}

# Run a command and read its message; returns its exit status and the last error line that matches a pattern
#   label starts the progress line that names the status and the message.
proc run_said {command output errors pattern label} {
    set status [run_status $command $output $errors]
    set said ""
    foreach line [split [read_text $errors] "\n"] {
        if {[string match $pattern $line]} {
            set said $line
        }
    }
    puts "$label: exit status $status[expr {$said eq "" ? "" : ", $said"}]"
    return [list $status $said]
}

# Require the built GDS of some cells, or fail the test file
proc require_built_gds {prefix cells} {
    global root
    foreach cell $cells {
        if {![file isfile [file join $root build gds $cell.gds]]} {
            puts "fail: $prefix/cells: no GDS at build/gds/$cell.gds; run make gds first"
            exit 1
        }
    }
}

# Run a test's case drawer into a folder, or fail the test file
#   The drawer's output and errors go into the scratch folder.
proc draw_cases {prefix python case_dir gds_dir scratch_root args} {
    puts "test_$prefix: drawing the cases into $gds_dir"
    flush stdout
    set errors [file join $scratch_root draw.err]
    set status [run_status [list $python [file join $case_dir draw_cases.py] $gds_dir {*}$args] \
        [file join $scratch_root draw.out] $errors]
    if {$status != 0} {
        puts "fail: $prefix/draw: draw_cases.py exited with status $status: [string trim [read_text $errors]]"
        exit 1
    }
}

# Draw the small cells of the array builder's cases into the scratch folder's cells/, or fail the test file
proc draw_array_cells {prefix python scratch_root} {
    global root
    set status [run_status [list $python [file join $root tests cases array_cases.py] [file join $scratch_root cells]] \
        [file join $scratch_root draw.out] [file join $scratch_root draw.err]]
    if {$status != 0} {
        puts "fail: $prefix/draw: array_cases.py exited with status $status"
        exit 1
    }
}

# Print one case's verdict in the form that tests/run.tcl counts
proc report_case {prefix name problems} {
    if {[llength $problems] == 0} {
        puts "pass: $prefix/$name"
    } else {
        puts "fail: $prefix/$name: [join $problems {; }]"
    }
    flush stdout
}

# Read a whole file
proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write a whole file
proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Compare a figure with a reference within a share
proc within {label value reference share} {
    if {abs($value - $reference) > $share * abs($reference)} {
        return [list [format "%s is %.5g, expected %.5g within %.0f%%" $label $value $reference [expr {$share * 100}]]]
    }
    return {}
}

# Run a script that must fail with a message matching a pattern; returns the problems
proc expect_error {label script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return [list "$label did not fail, expected '$pattern'"]
    }
    if {![string match $pattern $message]} {
        return [list "$label said '$message', expected '$pattern'"]
    }
    return {}
}

# Judge a command that must refuse its input; returns the problems
#   status is its exit status, message what it said, pattern what it must say.
proc expect_refusal {status message pattern} {
    set problems {}
    if {$status == 0} {
        lappend problems "exit status 0, expected a failure"
    }
    if {![string match $pattern $message]} {
        lappend problems "message '$message' does not match '$pattern'"
    }
    return $problems
}

# Remove a test's scratch folder and the harness's reports, then print the test's time
#   stems names each report and log without its extension; an empty stem is skipped.
proc finish_test {label stems scratch_root start} {
    foreach stem $stems {
        if {$stem ne ""} {
            file delete $stem.lyrdb $stem.log
        }
    }
    file delete -force $scratch_root
    puts [format "%s: took %.1f s" $label [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Read the marker lines of a harness run; returns a list of {category cell x y text}
proc marker_fields {output} {
    set found {}
    foreach line [split $output "\n"] {
        if {[regexp {^flank: (\w+) in (\S+) at \(([-0-9.]+), ([-0-9.]+)\) ?(.*)$} $line -> category cell x y text]} {
            lappend found [list $category $cell $x $y $text]
        }
    }
    return $found
}

# Find the harness's cannot-judge line in a run's output, or nothing
proc cannot_judge_line {output} {
    foreach line [split $output "\n"] {
        if {[string match "flank: cannot judge:*" $line]} {
            return $line
        }
    }
    return ""
}

# Judge a harness run's exit status, the categories that it printed and its marker lines; returns the problems
#   requirements holds kind-value pairs, of which each 'marker PATTERN' matches one marker line, and
#   the run must print as many markers as there are such pairs. Other kinds are left to the caller.
#   A run that cannot be judged has only its status and its cannot-judge line judged.
proc judge_markers {expected categories requirements status output} {
    set problems {}
    if {$status != $expected} {
        lappend problems "exit status $status, expected $expected"
    }
    if {$status == 2} {
        return [lappend problems "cannot judge: [cannot_judge_line $output]"]
    }
    set found [lsearch -all -inline -regexp [split $output "\n"] {^flank: \w+ in \S+ at \([-0-9.]+, [-0-9.]+\) }]
    set printed [lsort -unique [lmap line $found {lindex [regexp -inline {^flank: (\w+)} $line] 1}]]
    if {$printed ne [lsort $categories]} {
        lappend problems "printed categories {$printed}, expected {$categories}"
    }
    set patterns {}
    foreach {kind value} $requirements {
        if {$kind eq "marker"} {
            lappend patterns $value
        }
    }
    if {[llength $found] != [llength $patterns]} {
        lappend problems "[llength $found] markers, expected [llength $patterns]"
    }
    foreach pattern $patterns {
        if {[lsearch -glob $found $pattern] < 0} {
            lappend problems "no marker matches '$pattern'"
        }
    }
    return $problems
}

# Judge a harness run that must refuse with a cannot-judge line matching a pattern
proc judge_refusal {pattern status output} {
    set problems {}
    if {$status != 2} {
        lappend problems "exit status $status, expected 2"
    }
    set said [cannot_judge_line $output]
    if {$said eq ""} {
        lappend problems "printed no cannot-judge line, expected '$pattern'"
    } elseif {![string match $pattern $said]} {
        lappend problems "'$said' does not match '$pattern'"
    }
    return $problems
}

# Name the report and log of a harness run, without their extensions
#   The harness names them after the GDS, a CRC of its full path, the top cell and the deck.
proc report_stem {deck gds top} {
    global root
    set stem [format "%s.%08x.%s.%s" [file rootname [file tail $gds]] [zlib crc32 [file normalize $gds]] \
        $top [file rootname [file tail $deck]]]
    return [file join $root build decks reports $stem]
}

namespace eval queued {
    variable queue {}
    variable running 0
    variable output
    variable busy
    variable label
    variable prefix
}

# Run queued commands a few at a time and judge each one as it ends
#   label starts each progress line and prefix each case name. runs holds a
#   name, a command, a report stem and a judge for each run. Two runs with one
#   stem never overlap, because the harness names its report after the GDS,
#   the top cell and the deck, and an empty stem is free. The judge is called
#   with the exit status and the output and returns the problems.
proc run_queued {label prefix runs most_runs} {
    set queued::label $label
    set queued::prefix $prefix
    set queued::queue $runs
    set queued::running 0
    puts "$label: running [expr {[llength $runs] / 4}] cases, $most_runs at a time"
    flush stdout
    while {[llength $queued::queue] > 0 || $queued::running > 0} {
        while {$queued::running < $most_runs && [queued::start_next]} {}
        if {$queued::running > 0} {
            vwait ::queued::running
        }
    }
}

# Start the first queued run whose report stem is free; returns 1 if one started
proc queued::start_next {} {
    variable queue
    variable running
    variable busy
    variable label
    variable prefix
    set index 0
    foreach {name command stem judge} $queue {
        if {$stem eq "" || ![info exists busy($stem)]} {
            set queue [lreplace $queue $index [expr {$index + 3}]]
            if {[catch {open |[list {*}$command < /dev/null 2>@1] r} pipe]} {
                puts "$label: $name: could not start [lindex $command 0]"
                report_case $prefix $name [list "could not start: $pipe"]
                return 1
            }
            if {$stem ne ""} {
                set busy($stem) 1
            }
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list queued::collect $pipe $name $stem $judge]
            incr running
            return 1
        }
        incr index 4
    }
    return 0
}

# Gather a run's output and judge it when it ends
proc queued::collect {pipe name stem judge} {
    variable output
    variable running
    variable busy
    variable label
    variable prefix
    append output($name) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error ($message)"}]
    }
    set said [cannot_judge_line $output($name)]
    if {$said eq ""} {
        set said [lindex [split [string trim $output($name)] "\n"] end]
    }
    puts "$label: $name: exit status $status, $said"
    if {[catch {{*}$judge $status $output($name)} problems]} {
        set problems [list "error: $problems"]
    }
    report_case $prefix $name $problems
    unset -nocomplain busy($stem)
    incr running -1
}

# Build the library GDS of a batch, many cases of one deck judged in one run; returns each case's origin
#   cases holds a name, a GDS and its top cell for each case, which scripts/library_run.py places under
#   the case's name. fixed names the cells that the deck reads by name, which the builder must never
#   rename. A builder that fails, or origins that do not name every case, stop the test file.
proc build_batch {prefix python gds cases fixed} {
    global root
    set arguments [list [file join $root scripts library_run.py] $gds]
    if {[llength $fixed] > 0} {
        lappend arguments --fixed=[join $fixed ,]
    }
    foreach {name path top} $cases {
        lappend arguments --as=$name=$path:$top
    }
    set stem [file rootname $gds]
    set status [run_status [list $python {*}$arguments] $stem.out $stem.err]
    if {$status != 0} {
        puts "fail: $prefix/batch_[file tail $stem]: library_run.py exited with status $status:\
            [string trim [read_text $stem.err]]"
        exit 1
    }
    set origins {}
    foreach line [split [read_text $stem.txt] "\n"] {
        if {[regexp {^(\S+) (-?[0-9.]+) (-?[0-9.]+)$} $line -> name x y]} {
            dict set origins $name [list $x $y]
        } elseif {$line ne "" && ![string match "#*" $line]} {
            puts "fail: $prefix/batch_[file tail $stem]: cannot read the origin line '$line'"
            exit 1
        }
    }
    set wanted [lsort [lmap {name path top} $cases {set name}]]
    if {[lsort [dict keys $origins]] ne $wanted} {
        puts "fail: $prefix/batch_[file tail $stem]: the origins name {[lsort [dict keys $origins]]}, expected {$wanted}"
        exit 1
    }
    puts "test_$prefix: batch [file tail $stem] holds [dict size $origins] cases"
    return $origins
}

# Turn a batched run's output into each case's own; returns a dict of case to {status output}
#   tops gives each case's top cell in a run on the case alone. A marker charged to CASE becomes one
#   charged to that top cell, one charged to CASE/CELL one charged to CELL less the $N that the
#   builder adds to a renamed cell, as is every such name in its text, and its place is taken from the
#   case's origin. Every other line
#   of the run goes to every case, and a case with a marker gets exit status 1. A marker charged to
#   no case, or a status that disagrees with the markers, is an error.
proc split_batch {status output origins tops} {
    set shared {}
    set markers {}
    foreach line [split [string trim $output] "\n"] {
        if {![regexp {^flank: (\w+) in (\S+) at \(([-0-9.]+), ([-0-9.]+)\)( .*)?$} $line -> category cell x y text]} {
            lappend shared $line
            continue
        }
        set case [lindex [split $cell /] 0]
        if {![dict exists $origins $case]} {
            error "a marker is charged to $cell, which is no case of the batch: '$line'"
        }
        if {$cell eq $case} {
            set charged [dict get $tops $case]
        } else {
            set charged [regsub {\$[0-9]+$} [string range $cell [string length $case/] end] ""]
        }
        lassign [dict get $origins $case] x0 y0
        dict lappend markers $case [format "flank: %s in %s at (%.3f, %.3f)%s" $category $charged \
            [expr {$x - $x0}] [expr {$y - $y0}] [regsub -all {([A-Za-z0-9_])\$[0-9]+\M} $text {\1}]]
    }
    if {$status != ([dict size $markers] > 0 ? 1 : 0)} {
        error "exit status $status with markers for [dict size $markers] cases"
    }
    set cases {}
    foreach case [dict keys $origins] {
        set own [expr {[dict exists $markers $case] ? [dict get $markers $case] : {}}]
        dict set cases $case [list [expr {[llength $own] > 0 ? 1 : 0}] [join [concat $shared $own] "\n"]]
    }
    return $cases
}

# Judge a batched run, each case by its own judge; returns the problems of the run itself
#   judges gives each case's judge, called as a queued run's judge is. A run that cannot be judged
#   fails every case of the batch.
proc judge_batch {label prefix origins tops judges status output} {
    if {$status ni {0 1}} {
        set problems [list "the batched run exited with status $status: [cannot_judge_line $output]"]
    } elseif {[catch {split_batch $status $output $origins $tops} cases]} {
        set problems [list "cannot split the batched run: $cases"]
    } else {
        set problems {}
    }
    dict for {case judge} $judges {
        if {[llength $problems] > 0} {
            report_case $prefix $case $problems
            continue
        }
        lassign [dict get $cases $case] case_status case_output
        puts "$label: $case: batched, exit status $case_status"
        if {[catch {{*}$judge $case_status $case_output} case_problems]} {
            set case_problems [list "error: $case_problems"]
        }
        report_case $prefix $case $case_problems
    }
    return $problems
}

# Read a row template as the harness does, in a safe interpreter; returns its values as a dict
#   A template that cannot be read stops the test file.
proc template_values {path prefix} {
    set interpreter [interp create -safe]
    if {[catch {$interpreter eval [read_text $path]; $interpreter eval {array get template}} values]} {
        puts "fail: $prefix/template: cannot read $path: $values"
        exit 1
    }
    interp delete $interpreter
    return $values
}

# Give the template values that the template deck's case drawer takes, as NAME=VALUE
proc template_settings {path prefix} {
    set values [template_values $path $prefix]
    return [lmap name {site_width track_pitch height rail_width pin_x_offset pin_width pin_tracks pin_end
            nwell_line nwell_overhang psd_line psd_top_gap thkox_overhang vdd_margin} {
        set value $name=[dict get $values $name]
    }]
}

# Judge a run of the kit's LVS that must match; returns the problems
#   run_lvs.py exits 0 on a mismatch too, so only its verdict lines count.
proc judge_kit_lvs {status output} {
    set problems {}
    set lines [split $output "\n"]
    if {$status != 0} {
        lappend problems "run_lvs.py exited with status $status"
    }
    if {[lsearch -glob $lines {*Congratulations! Netlists match.*}] < 0} {
        lappend problems "the kit's LVS printed no match"
    }
    if {[lsearch -glob $lines {*| Status *| PASS *}] < 0} {
        lappend problems "the kit's LVS printed no PASS status"
    }
    foreach line [lsearch -all -inline -glob $lines {*ERROR*}] {
        lappend problems "the kit's LVS said '[string trim $line]'"
    }
    return $problems
}

# Judge a run of the kit's LVS that must find a mismatch; returns the problems
proc judge_kit_lvs_mismatch {status output} {
    set problems {}
    set lines [split $output "\n"]
    if {[lsearch -glob $lines {*Congratulations! Netlists match.*}] >= 0} {
        lappend problems "the kit's LVS printed a match"
    }
    if {[lsearch -glob $lines {*| Status *| FAIL *}] < 0} {
        lappend problems "the kit's LVS printed no FAIL status (exit status $status)"
    }
    return $problems
}
