# README guide tests

# Find the project and the README
source [file join [file dirname [file normalize [info script]]] common.tcl]
require_env PDK_ROOT readme
require_env PYTHON_EXE readme
set readme [read_text [file join $root README.md]]
set guide [file join $root build guide]
set start [clock milliseconds]
file delete -force $guide

# Cut one section of the README, from its heading to the next; a missing section fails the test file
proc section {text heading} {
    set begin [string first "\n## $heading\n" $text]
    if {$begin < 0} {
        puts "fail: readme/sections: the README has no section '$heading'"
        exit 1
    }
    set end [string first "\n## " $text [expr {$begin + 4}]]
    return [string range $text $begin [expr {$end < 0 ? "end" : $end}]]
}

# List the lines of every fenced block of one language in a text
proc fenced_lines {text language} {
    set lines {}
    foreach {match body} [regexp -all -inline "```$language\n(.*?)```" $text] {
        foreach line [split [string trim $body] "\n"] {
            if {[string trim $line] ne ""} {
                lappend lines [string trim $line]
            }
        }
    }
    return $lines
}

# Run every shell command of both guide sections in order, from the project's root
#   KLayout's marker browser needs a display, so a klayout line is judged by
#   the GDS and the one report that it names instead.
set number 0
foreach {heading label} {"Using the library in your design" library "Running the decks on your own library" decks} {
    set commands [fenced_lines [section $readme $heading] sh]
    if {[llength $commands] == 0} {
        report_case readme ${label}_commands [list "the section '$heading' holds no sh command"]
        continue
    }
    foreach command $commands {
        incr number
        set name ${label}_[format %02d $number]
        puts "test_readme: $name: $command"
        flush stdout
        set problems {}
        if {[regexp {^klayout (\S+) -m (\S+)$} $command -> gds report]} {
            set reports [glob -nocomplain -directory $root $report]
            if {![file isfile [file join $root $gds]]} {
                lappend problems "no GDS $gds"
            }
            if {[llength $reports] != 1} {
                lappend problems "the report pattern $report matches [llength $reports] files, not one"
            }
        } else {
            set output [file join $root build guide.out]
            set status [run_status [list sh -c "cd [list $root] && $command"] $output $output.err]
            if {$status != 0} {
                lappend problems "exit status $status: [string trim [read_text $output]] [string trim [read_text $output.err]]"
            }
            file delete $output $output.err
        }
        report_case readme $name $problems
    }
}

# Require the example supplies lines to be those of the kit's IO supplies file
set problems {}
set lines [fenced_lines [section $readme "Running the decks on your own library"] tcl]
set file_lines [lmap line [split [read_text [file join $root decks supplies sg13g2_io.tcl]] "\n"] {string trim $line}]
if {[llength $lines] == 0} {
    lappend problems "the guide shows no supplies lines"
}
foreach line $lines {
    if {$line ni $file_lines} {
        lappend problems "'$line' is no line of decks/supplies/sg13g2_io.tcl"
    }
}
report_case readme supplies_example $problems

# Remove what the guide's commands wrote
file delete -force $guide
puts [format "test_readme: took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
