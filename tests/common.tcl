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
