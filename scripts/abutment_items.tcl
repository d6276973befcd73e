# Abutment items of a signoff report

# Usage: tclsh scripts/abutment_items.tcl REPORT.json
#   Prints the text of each item of signoff's abutment check, which gives the
#   number of side-by-side junctions that it laid, so that the count stands in
#   the CI log. A missing report, check or item stops it with exit status 1.

package require json

proc fail {message} {
    puts "abutment_items: FAIL: $message"
    exit 1
}

# Read the report's abutment items; returns a list of {name status text}
proc abutment_items {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read the signoff report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} report]} {
        error "cannot parse the signoff report $path: [regsub -all {\s+} $report { }]"
    }
    if {![dict exists $report checks abutment items]} {
        error "the signoff report $path has no abutment check with items"
    }
    set items {}
    foreach item [dict get $report checks abutment items] {
        foreach key {name status text} {
            if {![dict exists $item $key]} {
                error "an abutment item of $path has no $key"
            }
        }
        lappend items [list [dict get $item name] [dict get $item status] [dict get $item text]]
    }
    if {[llength $items] == 0} {
        error "the abutment check of $path has no item"
    }
    return $items
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        fail "usage: tclsh scripts/abutment_items.tcl REPORT.json"
    }
    if {[catch {abutment_items [lindex $argv 0]} items]} {
        fail $items
    }
    foreach item $items {
        lassign $item name status text
        puts "abutment_items: $name: $status, $text"
    }
}
