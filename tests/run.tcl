# FLANK unit test runner

set tests_dir [file dirname [file normalize [info script]]]

# Read the listed misses
set misses {}
set misses_path [file join $tests_dir misses.txt]
if {[file exists $misses_path]} {
    set handle [open $misses_path r]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            dict set misses $line 1
        }
    }
    close $handle
}

set passed 0
set failed 0
set missed 0

# Sort one case line into the counts and print it
proc report_case {status name reason} {
    global passed failed missed misses
    set listed [dict exists $misses $name]
    if {$status eq "pass" && $listed} {
        puts "fail: $name: fixed, remove it from tests/misses.txt"
        incr failed
    } elseif {$status eq "pass"} {
        puts "pass: $name"
        incr passed
    } elseif {$listed} {
        puts "miss: $name"
        incr missed
    } else {
        puts "fail: $name: $reason"
        incr failed
    }
}

foreach test_file [lsort [glob -nocomplain -directory $tests_dir test_*.tcl]] {
    set label [file join tests [file tail $test_file]]
    puts "run.tcl: running $label"
    flush stdout

    # Run the file in its own tclsh and pass its output through line by line
    set pipe [open |[list [info nameofexecutable] $test_file </dev/null 2>@1] r]
    set cases 0
    while {[gets $pipe line] >= 0} {
        if {[regexp {^pass: (.+)$} $line -> name]} {
            report_case pass [string trim $name] ""
            incr cases
        } elseif {[regexp {^fail: (.+?)(?:: (.*))?$} $line -> name reason]} {
            report_case fail [string trim $name] $reason
            incr cases
        } else {
            puts $line
        }
        flush stdout
    }

    # Count a crash or a silent file as one failure
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "error ($message)"
        }
    }
    if {$status ne "0"} {
        puts "fail: $label: exited with status $status"
        incr failed
    } elseif {$cases == 0} {
        puts "fail: $label: reported no case"
        incr failed
    }
}

# Print the totals
puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
