# FLANK cell build: GDS and LEF from the layout

# Run as: FLANK_CELL=INV_X1 magic -dnull -noconsole -rcfile $MAGICRC scripts/build.tcl
# The cell's .mag is read from cells/CELL/, the GDS goes to build/gds/ and the
# LEF to build/lef/. FLANK_SOURCE and FLANK_OUT name other folders, relative to
# the project, for a layout that is no library cell. Nothing is left behind when
# a step fails.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root decks template.tcl]

# Files that a failure must not leave behind
set outputs {}

proc fail {message} {
    global outputs
    foreach path $outputs {
        file delete -force $path
    }
    puts stderr "build.tcl: $message"
    exit 1
}

# Write to a scratch name and rename only once the file is complete
proc finish_file {scratch final} {
    if {![file exists $scratch] || [file size $scratch] == 0} {
        file delete -force $scratch
        fail "Magic wrote no [file tail $final]"
    }
    file rename -force $scratch $final
}

proc build_cell {root cell source out} {
    global template outputs
    set mag [file join $root $source $cell.mag]
    set gds_dir [file join $root $out gds]
    set lef_dir [file join $root $out lef]
    set gds [file join $gds_dir $cell.gds]
    set lef [file join $lef_dir $cell.lef]
    set scratch [file join $lef_dir .$cell.part]
    set outputs [list $gds $gds.part $lef $scratch]
    file delete -force {*}$outputs

    # Check the layout file before Magic sees it, because Magic makes an empty cell of a missing one
    if {![file exists $mag]} {
        fail "$cell: no layout at $mag"
    }
    if {![file isfile $mag]} {
        fail "$cell: layout $mag is not a file"
    }
    if {![file readable $mag]} {
        fail "$cell: layout $mag is not readable"
    }
    set handle [open $mag r]
    set text [read $handle]
    close $handle
    if {![string match "magic\ntech ihp-sg13g2\n*" $text] || ![string match "*<< end >>*" $text]} {
        fail "$cell: $mag is not a complete ihp-sg13g2 .mag file"
    }

    puts "build.tcl: $cell: reading $mag"
    load $mag -dereference
    if {[cellname list self] ne $cell} {
        fail "$cell: Magic loaded [cellname list self] instead"
    }
    set bbox [property FIXED_BBOX]
    if {[llength $bbox] != 4} {
        fail "$cell: the layout has no FIXED_BBOX"
    }

    # Check the cell against the template
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    set sites [expr {$width / $template(site_width)}]
    if {abs($height - $template(height)) > 1e-6 || abs($sites - round($sites)) > 1e-6
            || round($sites) < 1} {
        fail "$cell: size $width x $height um does not fit the template"
    }

    file mkdir $gds_dir $lef_dir
    puts "build.tcl: $cell: writing GDS"
    gds write $gds.part
    finish_file $gds.part $gds

    # Magic names the LEF after its argument, so write it in a scratch folder
    puts "build.tcl: $cell: writing LEF"
    file mkdir $scratch
    lef write [file join $scratch $cell] -nomaster
    finish_file [file join $scratch $cell.lef] $lef
    file delete -force $scratch
}

# Write the site LEF from the template
proc build_site {root} {
    global template
    set lef_dir [file join $root build lef]
    file mkdir $lef_dir
    set path [file join $lef_dir flank_hv_site.lef]
    set handle [open $path.part w]
    puts $handle "# FLANK row site, written by scripts/build.tcl from decks/template.tcl"
    puts $handle "VERSION 5.8 ;"
    puts $handle "SITE FlankHvSite"
    puts $handle "  CLASS CORE ;"
    puts $handle "  SYMMETRY X Y ;"
    puts $handle [format "  SIZE %.3f BY %.3f ;" $template(site_width) $template(height)]
    puts $handle "END FlankHvSite"
    puts $handle "END LIBRARY"
    close $handle
    file rename -force $path.part $path
    puts "build.tcl: wrote [file join build lef flank_hv_site.lef]"
}

if {![info exists env(FLANK_CELL)] || $env(FLANK_CELL) eq ""} {
    fail "FLANK_CELL is not set"
}
set source [file join cells $env(FLANK_CELL)]
if {[info exists env(FLANK_SOURCE)] && $env(FLANK_SOURCE) ne ""} {
    set source $env(FLANK_SOURCE)
}
set out build
if {[info exists env(FLANK_OUT)] && $env(FLANK_OUT) ne ""} {
    set out $env(FLANK_OUT)
}
if {[catch {
    if {$env(FLANK_CELL) eq "site"} {
        build_site $root
    } else {
        build_cell $root $env(FLANK_CELL) $source $out
    }
} message]} {
    fail "$env(FLANK_CELL): $message"
}
exit 0
