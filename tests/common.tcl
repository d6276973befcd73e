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
