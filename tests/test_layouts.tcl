# FLANK layout generator tests

# Find the project and the kit's magicrc
source [file join [file dirname [file normalize [info script]]] common.tcl]
set magicrc [kit_magicrc layouts]
set scratch_root [file join $root build tests layouts.[pid]]
file delete -force $scratch_root

# Read a .mag without its timestamp lines
proc read_layout {path} {
    set handle [open $path r]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        if {![string match "timestamp *" $line]} {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# Redraw one layout in a scratch copy and compare it with the committed .mag
#   folder is the generator's folder relative to the project, cell its name
proc check_cell {folder cell} {
    global root scratch_root magicrc env
    set copy [file join $scratch_root $cell]
    file mkdir [file dirname [file join $copy $folder]]
    file copy [file join $root $folder] [file join $copy $folder]
    file copy [file join $root scripts] [file join $root decks] $copy

    # Remove the copied layout so that a generator that saves nothing is caught
    set fresh [file join $copy $folder $cell.mag]
    file delete $fresh

    # Run the generator through magic_run.tcl
    set env(FLANK_SCRIPT) [file join $copy $folder $cell.tcl]
    set errors [file join $copy magic.err]
    cd $copy
    set status [run_status [list magic -dnull -noconsole -rcfile $magicrc \
        [file join $copy scripts magic_run.tcl]] [file join $copy magic.out] $errors]
    if {$status != 0} {
        set said [lsearch -inline -glob [split [read_text $errors] "\n"] "magic_run:*"]
        return "generator failed: [expr {$said eq "" ? "exit status $status" : $said}]"
    }
    if {![file isfile $fresh]} {
        return "$folder/$cell.tcl wrote no $cell.mag"
    }

    # Compare line by line
    set committed [read_layout [file join $root $folder $cell.mag]]
    set drawn [read_layout $fresh]
    set count [expr {max([llength $committed], [llength $drawn])}]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $committed $index] ne [lindex $drawn $index]} {
            return "$folder/$cell.mag differs from what $folder/$cell.tcl draws\
                (\"[lindex $committed $index]\" against \"[lindex $drawn $index]\"),\
                run `make mag`"
        }
    }
    return ""
}

# Check every cell that has a generator and a committed layout
set cells {}
foreach generator [lsort [glob -nocomplain -directory [file join $root cells] */*.tcl]] {
    set cell [file tail [file dirname $generator]]
    if {[file rootname [file tail $generator]] eq $cell
            && [file isfile [file join $root cells $cell $cell.mag]]} {
        lappend cells [list cells/$cell $cell]
    }
}
if {[llength $cells] == 0} {
    puts "fail: layouts: no cell with a generator found in cells/"
}

foreach entry $cells {
    lassign $entry folder cell
    puts "test_layouts: cell $cell"
    flush stdout
    if {[catch {check_cell $folder $cell} problem]} {
        set problem "error: $problem"
    }
    report_case layouts $cell [expr {$problem eq "" ? {} : [list $problem]}]
}

# Remove the copies
cd $root
file delete -force $scratch_root
