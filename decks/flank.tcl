# FLANK deck harness

set root [file normalize [file join [file dirname [info script]] ..]]

proc cannot_judge {message} {
    puts "flank: cannot judge: $message"
    exit 2
}

proc read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        cannot_judge "cannot read the $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read the supplies file: 'supply NAME VOLTS' and 'domain PORT SUPPLY REASON' lines
#   Returns a dict of supplies and a list of {port supply reason}, one for each domain line.
proc read_supplies {path} {
    set supplies {}
    set domains {}
    set number 0
    foreach line [split [read_file $path "supplies file"] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^supply\s+([A-Za-z_][A-Za-z0-9_!]*)\s+(-?[0-9]+(?:\.[0-9]+)?)$} $line -> name volts]} {
            if {[dict exists $supplies $name]} {
                cannot_judge "$path line $number: supply $name is named twice"
            }
            dict set supplies $name $volts
        } elseif {[regexp {^domain\s+(\S+)\s+([A-Za-z_][A-Za-z0-9_!]*)\s+(\S.*)$} $line -> port supply reason]} {
            if {$port in [lmap domain $domains {lindex $domain 0}]} {
                cannot_judge "$path line $number: port $port is given two domains"
            }
            lappend domains [list $port $supply $reason $number]
        } else {
            cannot_judge "$path line $number: cannot read '$line';\
                expected 'supply NAME VOLTS' or 'domain PORT SUPPLY REASON'"
        }
    }
    if {[dict size $supplies] == 0} {
        cannot_judge "$path names no supply"
    }

    # Require each domain's supply, and no domain on a supply
    foreach domain $domains {
        lassign $domain port supply reason number
        if {![dict exists $supplies $supply]} {
            cannot_judge "$path line $number: domain supply $supply is not a supply"
        }
        if {[dict exists $supplies $port]} {
            cannot_judge "$path line $number: $port is a supply and takes no domain"
        }
    }
    return [list $supplies [lmap domain $domains {lrange $domain 0 2}]]
}

# Read the categories that a deck declares in its header
proc read_categories {path} {
    set categories {}
    foreach line [split [read_file $path deck] "\n"] {
        if {[regexp {^# category (\w+)\s+\S} $line -> name]} {
            lappend categories $name
        }
    }
    if {[llength $categories] == 0} {
        cannot_judge "the deck $path declares no '# category' line"
    }
    return $categories
}

# Read what a deck declares that it reads besides the layout: 'domain lines', 'template' or 'limits'
proc read_inputs {path} {
    set inputs {}
    foreach line [split [read_file $path deck] "\n"] {
        if {[regexp {^# reads (.+?)\s*$} $line -> input]} {
            if {$input ni {{domain lines} template limits}} {
                cannot_judge "the deck $path declares '# reads $input'; a deck reads 'domain lines', 'template'\
                    or 'limits'"
            }
            lappend inputs $input
        }
    }
    return $inputs
}

# Read a file of 'set ARRAY(NAME) VALUE' lines, evaluated in a safe interpreter
#   Returns a dict of every value, each a number; what names the file in messages.
proc read_values {path array what} {
    set text [read_file $path $what]
    set interpreter [interp create -safe]

    # Count the writes of each value, so that a value set twice is refused
    $interpreter eval [list proc count_write {name index operation} {
        global writes
        incr writes($index)
    }]
    $interpreter eval [list trace add variable $array write count_write]
    if {[catch {$interpreter eval $text} message]} {
        interp delete $interpreter
        cannot_judge "cannot read the $what $path: [regsub -all {\s+} $message { }]"
    }
    set values [$interpreter eval [list if "\[array exists $array\]" "array get $array"]]
    set writes [$interpreter eval {if {[array exists writes]} {array get writes}}]
    interp delete $interpreter
    if {[llength $values] == 0} {
        cannot_judge "the $what $path sets no $array\(NAME) value"
    }
    foreach {name count} $writes {
        if {$count > 1} {
            cannot_judge "the $what $path sets $array\($name) $count times"
        }
    }
    foreach {name value} $values {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            cannot_judge "the $what $path sets $array\($name), a name that the deck cannot take"
        }
        if {![string is double -strict $value] || [string match -nocase *inf* $value]
                || [string match -nocase *nan* $value]} {
            cannot_judge "the $what $path sets $array\($name) to '$value', which is no finite number"
        }
    }

    # Pass each value in one form, so that '0.' and '0.0' reach the deck alike
    set numbers {}
    foreach {name value} [lsort -stride 2 $values] {
        dict set numbers $name [expr {double($value)}]
    }
    return $numbers
}

# Read a row template: 'set template(NAME) VALUE' lines
proc read_template {path} {
    return [read_values $path template template]
}

# Read a deck's limits: 'set limit(NAME) VALUE' lines, each value above 0
proc read_limits {path} {
    set limits [read_values $path limit "limits file"]
    dict for {name value} $limits {
        if {$value <= 0} {
            cannot_judge "the limits file $path sets limit($name) to $value; a limit must be above 0"
        }
    }
    return $limits
}

# Find whether a GDS stream defines a cell
#   A walk over every record takes seconds on the kit's IO library, so the
#   stream is searched for the cell's STRNAME record, its length, type and
#   name padded to an even length, which coordinate data never spells.
proc gds_has_cell {path name} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    if {[string range $data 0 3] ne [binary format Sucucu 6 0 2]} {
        cannot_judge "$path is no GDS stream (no HEADER record at its start)"
    }
    if {[string first [binary format Sucucu 4 4 0] $data] < 0} {
        cannot_judge "$path is no GDS stream (no ENDLIB record)"
    }
    set size [expr {([string length $name] + 1) / 2 * 2}]
    return [expr {[string first [binary format Sucucua$size [expr {$size + 4}] 6 6 $name] $data] >= 0}]
}

# Read a report; returns its description and a list of markers {category cell x y text}
proc read_report {path categories} {
    if {![file isfile $path]} {
        cannot_judge "the deck wrote no report $path"
    }
    if {[catch {dom parse [read_file $path report]} document]} {
        cannot_judge "cannot parse the report $path: [regsub -all {\s+} $document { }]"
    }
    set top [$document documentElement]
    if {[$top nodeName] ne "report-database"} {
        cannot_judge "$path is no KLayout report database"
    }

    # Read the description, where a deck writes the domain lines it applied
    set description ""
    foreach node [$top selectNodes {description}] {
        append description [$node text]
    }

    # Require every declared category
    set present {}
    foreach node [$top selectNodes {categories/category/name}] {
        lappend present [string trim [$node text] "' "]
    }
    foreach name $categories {
        if {$name ni $present} {
            cannot_judge "category $name is missing from the report $path"
        }
    }

    set markers {}
    set number 0
    foreach item [$top selectNodes {items/item}] {
        incr number
        set category [string trim [[$item selectNodes {category}] text] "' "]
        set cell [string trim [[$item selectNodes {cell}] text] "' "]
        if {$category ni $categories} {
            cannot_judge "item $number of $path has the undeclared category '$category'"
        }
        set box ""
        set text ""
        foreach value [$item selectNodes {values/value}] {
            set said [$value text]
            if {[regexp {^box: \(([-0-9.e]+),([-0-9.e]+);([-0-9.e]+),([-0-9.e]+)\)$} $said -> x1 y1 x2 y2]} {
                set box [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            } elseif {[regexp {^text: '(.*)'$} $said -> said_text]} {
                set text [string map {\\' ' \\\\ \\} $said_text]
            }
        }
        if {$box eq ""} {
            cannot_judge "item $number of $path ($category) has no box"
        }
        lappend markers [list $category $cell {*}$box $text]
    }
    $document delete
    return [list $description $markers]
}

# Run one deck on one GDS and print its markers; returns the marker count
proc judge {deck gds top supplies_path template_path limits_path} {
    global root

    # Check the tools and inputs
    if {[catch {package require tdom}]} {
        cannot_judge "tDOM is not installed (Debian package tdom)"
    }
    if {[auto_execok klayout] eq ""} {
        cannot_judge "klayout is not on PATH"
    }
    set categories [read_categories $deck]
    set inputs [read_inputs $deck]
    set settings {}
    if {"template" in $inputs} {
        if {$template_path eq ""} {
            cannot_judge "the deck $deck reads a template; give it with -template FILE"
        }
        lappend settings -rd template=[file normalize $template_path]
        dict for {name value} [read_template $template_path] {
            lappend settings -rd template_$name=$value
        }
    } elseif {$template_path ne ""} {
        cannot_judge "the deck $deck reads no template, yet -template $template_path is given"
    }
    if {"limits" in $inputs} {
        if {$limits_path eq ""} {
            cannot_judge "the deck $deck reads limits; give them with -limits FILE"
        }
        lappend settings -rd limits=[file normalize $limits_path]
        dict for {name value} [read_limits $limits_path] {
            lappend settings -rd limit_$name=$value
        }
    } elseif {$limits_path ne ""} {
        cannot_judge "the deck $deck reads no limits, yet -limits $limits_path is given"
    }
    if {![file isfile $gds] || ![file readable $gds] || [file size $gds] == 0} {
        cannot_judge "cannot read the GDS $gds"
    }
    if {![regexp {^[A-Za-z0-9_$.-]+$} $top]} {
        cannot_judge "cannot use '$top' as a top cell name"
    }
    if {![gds_has_cell $gds $top]} {
        cannot_judge "$gds has no cell $top"
    }
    lassign [read_supplies $supplies_path] supplies domains

    # Run the deck with a fresh report
    set deck_name [file rootname [file tail $deck]]
    set reports [file join $root build decks reports]
    file mkdir $reports
    set stem [format "%s.%08x.%s.%s" [file rootname [file tail $gds]] [zlib crc32 [file normalize $gds]] \
        $top $deck_name]
    set report [file join $reports $stem.lyrdb]
    set log [file join $reports $stem.log]
    file delete -force $report $log
    puts "flank: running $deck_name on $gds ($top)"
    flush stdout
    set start [clock milliseconds]
    set status 0
    if {[catch {exec klayout -b -r [file normalize $deck] -rd input=[file normalize $gds] -rd top=$top \
            -rd supplies=[file normalize $supplies_path] -rd report=$report {*}$settings < /dev/null > $log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            cannot_judge "could not run klayout: $message"
        }
        set status [lindex $code 2]
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "flank: %s took %.1f s" $deck_name $seconds]

    # Judge the run before its report
    set lines [split [string trim [read_file $log "KLayout log"]] "\n"]
    foreach line $lines {
        if {[string match "ERROR*" $line]} {
            cannot_judge "KLayout stopped: [string range $line 0 400] (log $log)"
        }
    }
    if {$status != 0} {
        cannot_judge "klayout exited with status $status (log $log)"
    }
    if {![regexp {^flank: finished} [lindex $lines end]]} {
        cannot_judge "the deck did not run to its end (log $log)"
    }

    # Print the domain lines, which the report must list as the supplies file gives them
    lassign [read_report $report $categories] description markers
    if {"domain lines" ni $inputs} {
        set domains {}
    }
    set applied [lsort [lmap line [split [string trim $description] "\n"] {string trim $line}]]
    set given [lsort [lmap domain $domains {join [list domain {*}$domain] " "}]]
    if {$applied ne $given} {
        cannot_judge "the report lists the domain lines {[join $applied {; }]}, the supplies file\
            {[join $given {; }]}"
    }
    foreach domain $domains {
        lassign $domain port supply reason
        puts "flank: domain line: $port takes the range up to $supply, because $reason"
    }

    # Print the markers
    foreach marker $markers {
        lassign $marker category cell x y text
        puts [format "flank: %s in %s at (%.3f, %.3f) %s" $category $cell $x $y $text]
    }
    if {[llength $markers] > 0} {
        puts "flank: $deck_name found [llength $markers] markers on $gds"
    } else {
        puts "flank: $deck_name found nothing on $gds; categories [join $categories {, }] are empty"
    }
    return [llength $markers]
}

# Read the arguments: an optional template and limits, then the deck, the GDS, its top cell and the supplies file
set options {-template "" -limits ""}
while {[llength $argv] >= 2 && [dict exists $options [lindex $argv 0]]} {
    if {[dict get $options [lindex $argv 0]] ne ""} {
        cannot_judge "[lindex $argv 0] is given twice"
    }
    dict set options [lindex $argv 0] [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 4} {
    cannot_judge "usage: tclsh decks/flank.tcl ?-template FILE? ?-limits FILE? DECK GDS TOP SUPPLIES;\
        exit 0 clean, 1 findings, 2 cannot judge"
}

# Count a harness error as a run that cannot be judged
if {[catch {judge {*}$argv [dict get $options -template] [dict get $options -limits]} count]} {
    cannot_judge "harness error: [regsub -all {\s+} $count { }]"
}
exit [expr {$count > 0 ? 1 : 0}]
