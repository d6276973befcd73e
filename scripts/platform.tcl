# FLANK ORFS platform overlay

# Make the OpenROAD-flow-scripts platform of the flank_hv library
#   tclsh make_platform.tcl ?-kit DIR? ?-library DIR? ?-overlay DIR? OUT_DIR
# The kit's ihp-sg13g2 platform (-kit, by default
# $FLOW_HOME/platforms/ihp-sg13g2) is copied without its own cells: its cdl,
# gds, lib and verilog folders stay empty and only its technology LEF stays
# in lef/. The library's cells go over it (one LEF with the site and every
# MACRO, the Liberty of each corner and the GDS), then the overlay's files
# (config.mk, the track, PDN and tap scripts and the row template). As the
# release folder lays them out, the library is the folder above this
# script's own folder (-library) and the overlay this script's own folder
# (-overlay). OUT_DIR is replaced only once it is whole.

namespace eval platform {
    variable library flank_hv
    variable site FlankHvSite
    variable tech_lef sg13g2_tech.lef
    variable kit_cell_folders {cdl gds lib verilog}
    variable here [file dirname [file normalize [info script]]]
}

# Stop with a message
proc platform::fail {message} {
    error $message
}

# Read a whole file or fail naming it
proc platform::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "no $what at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write a file through a scratch name
proc platform::write_file {path text} {
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

# Cut one group out of a LEF, from its opening line to its END line
proc platform::lef_group {text kind name path} {
    set pattern "(?w)^\\s*$kind\\s+[regsub -all {\W} $name {\\&}]\\s*\$.*?^\\s*END\\s+[regsub -all {\W} $name {\\&}]\\s*\$"
    if {![regexp $pattern $text group]} {
        fail "$path holds no $kind $name"
    }
    return $group
}

# Check a cell's LEF and return its MACRO group
proc platform::cell_macro {lef_dir cell} {
    variable site
    set path [file join $lef_dir $cell.lef]
    set text [read_file $path "LEF of $cell"]
    set macro [lef_group $text MACRO $cell $path]
    if {![regexp "(?n)^\\s*SITE\\s+$site\\s*;" $macro]} {
        fail "$path: $cell does not stand on the site $site"
    }
    return $macro
}

# Copy the kit's platform without its cells
proc platform::copy_kit {kit out} {
    variable kit_cell_folders
    variable tech_lef
    if {![file isfile [file join $kit lef $tech_lef]]} {
        fail "no ihp-sg13g2 platform at $kit (its lef/$tech_lef is missing)"
    }
    file mkdir $out
    foreach path [glob -directory $kit *] {
        set name [file tail $path]
        if {$name eq "lef"} {
            file mkdir [file join $out lef]
            file copy [file join $path $tech_lef] [file join $out lef $tech_lef]
        } elseif {$name in $kit_cell_folders} {
            file mkdir [file join $out $name]
        } else {
            file copy $path [file join $out $name]
        }
    }
}

# Check that every platform file that the overlay's config.mk names exists
proc platform::check_config {out} {
    set config [file join $out config.mk]
    set text [read_file $config "platform config.mk"]
    foreach {match path} [regexp -all -inline {\$\(PLATFORM_DIR\)/([^\s)]+)} $text] {
        if {[string first * $path] >= 0} {
            if {[llength [glob -nocomplain -directory $out $path]] == 0} {
                fail "$config names $path, which matches no file of the platform"
            }
        } elseif {![file exists [file join $out $path]]} {
            fail "$config names $path, which the platform lacks"
        }
    }
}

# Make the platform in out from the kit's, the library and the overlay
proc platform::make {kit library_dir overlay out} {
    variable library
    variable site
    if {![file isdirectory $kit]} {
        fail "no ihp-sg13g2 platform at $kit; is FLOW_HOME set?"
    }

    # Read every view of the library before anything is written
    set lef_dir [file join $library_dir lef]
    set site_lef [file join $lef_dir ${library}_site.lef]
    set site_group [lef_group [read_file $site_lef "site LEF"] SITE $site $site_lef]
    set macros {}
    foreach path [lsort [glob -nocomplain -directory $lef_dir *.lef]] {
        if {$path ne $site_lef} {
            lappend macros [cell_macro $lef_dir [file rootname [file tail $path]]]
        }
    }
    if {[llength $macros] == 0} {
        fail "no cell LEF in $lef_dir"
    }
    set libraries [lsort [glob -nocomplain -directory [file join $library_dir lib] *.lib]]
    if {[llength $libraries] == 0} {
        fail "no Liberty in [file join $library_dir lib]"
    }
    set gds [file join $library_dir gds $library.gds]
    if {![file isfile $gds]} {
        fail "no GDS at $gds"
    }
    set overlay_files [glob -nocomplain -directory $overlay *]
    if {[file join $overlay config.mk] ni $overlay_files} {
        fail "no config.mk in $overlay"
    }

    # Copy the kit's platform and put the library and the overlay over it
    #   A failure removes the half-written copy.
    set scratch $out.part
    file delete -force $scratch
    if {[catch {
        copy_kit $kit $scratch
        set lef "VERSION 5.8 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n\n$site_group\n"
        foreach macro $macros {
            append lef "\n$macro\n"
        }
        append lef "\nEND LIBRARY\n"
        write_file [file join $scratch lef $library.lef] $lef
        foreach path $libraries {
            file copy $path [file join $scratch lib]
        }
        file copy $gds [file join $scratch gds]
        foreach path $overlay_files {
            if {[file tail $path] ne "make_platform.tcl"} {
                file copy -force $path $scratch
            }
        }
        check_config $scratch
    } message options]} {
        file delete -force $scratch
        return -options $options $message
    }

    # Replace the platform only once it is whole
    file delete -force $out
    file rename $scratch $out
    puts "platform: wrote $out with [llength $macros] cells"
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set options [dict create -kit "" -library [file dirname $platform::here] -overlay $platform::here]
    if {[info exists ::env(FLOW_HOME)]} {
        dict set options -kit [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    }
    set arguments $::argv
    while {[llength $arguments] > 1 && [dict exists $options [lindex $arguments 0]]} {
        dict set options [lindex $arguments 0] [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1} {
        puts stderr "platform: usage: make_platform.tcl ?-kit DIR? ?-library DIR? ?-overlay DIR? OUT_DIR"
        exit 2
    }
    if {[catch {platform::make [dict get $options -kit] [dict get $options -library] [dict get $options -overlay] \
            [file normalize [lindex $arguments 0]]} message]} {
        puts stderr "platform: error: $message"
        exit 1
    }
}
