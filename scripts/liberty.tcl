# Liberty reader

namespace eval liberty {
    # Comment, string, line continuation, punctuation, bare word, anything else
    #   A string may not run over a line end without a backslash, so that a
    #   missing quote is reported on its own line. A bus range such as
    #   A[7:0] is one word.
    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\.)*"|\\[ \t]*\n|[{}();:,]|(?:[^\s{}();:,"/\\]|/(?!\*)|\[[0-9:]*\])+|\S}

    # State of the file being read
    variable path ""
    variable newlines {}
    variable kinds {}
    variable values {}
    variable offsets {}
    variable ends {}
    variable cursor 0
}

# Read a Liberty file; returns its library group
proc liberty::read {file_path} {
    variable path $file_path
    variable newlines
    variable kinds
    variable cursor

    # Read the text
    if {![file exists $file_path]} {
        error "cannot read $file_path: no such file"
    }
    if {![file isfile $file_path]} {
        error "cannot read $file_path: not a file"
    }
    if {[catch {open $file_path r} handle]} {
        error "cannot read $file_path: $handle"
    }
    set text [::read $handle]
    close $handle

    # Note where each line ends
    set newlines {}
    foreach span [regexp -all -indices -inline {\n} $text] {
        lappend newlines [lindex $span 0]
    }

    # Parse the statements at file level
    tokenize $text
    set cursor 0
    set top [parse_body "" 0]
    if {$cursor < [llength $kinds]} {
        fail $cursor "'\}' without a matching '\{'"
    }

    # Expect exactly one library group and nothing beside it
    set attrs [dict get $top attrs]
    set groups [dict get $top groups]
    if {[llength $attrs] > 0} {
        error "$file_path: attribute [lindex $attrs 0] stands outside any group"
    }
    if {[llength $groups] == 0} {
        error "$file_path: no library group"
    }
    if {[llength $groups] > 1} {
        set extra [lindex $groups 1]
        error "$file_path:[dict get $extra line]: a second top group [dict get $extra type] after the library"
    }
    set library [lindex $groups 0]
    if {[dict get $library type] ne "library"} {
        error "$file_path:[dict get $library line]: the top group is [dict get $library type], not library"
    }
    return $library
}

# Raise an error at a token's line
proc liberty::fail {index message} {
    variable path
    variable offsets
    error "$path:[line_at [lindex $offsets $index]]: $message"
}

# Find the line of a character offset
proc liberty::line_at {offset} {
    variable newlines
    return [expr {[lsearch -integer -sorted -bisect $newlines $offset] + 2}]
}

# Split the text into tokens
#   kinds holds word, string or the punctuation character itself.
proc liberty::tokenize {text} {
    variable token_pattern
    variable path
    variable kinds {}
    variable values {}
    variable offsets {}
    variable ends {}

    foreach span [regexp -all -indices -inline $token_pattern $text] {
        lassign $span start end
        set first [string index $text $start]
        if {$first eq "\""} {
            if {$start == $end} {
                error "$path:[line_at $start]: unterminated string"
            }
            lappend kinds string
            lappend values [regsub -all {\\[ \t]*\n} [string range $text $start+1 $end-1] ""]
        } elseif {$first eq "/" && [string index $text $start+1] eq "*"} {
            if {$start == $end} {
                error "$path:[line_at $start]: unterminated comment"
            }
            continue
        } elseif {$first eq "\\"} {
            if {$start == $end} {
                error "$path:[line_at $start]: stray backslash"
            }
            continue
        } elseif {[string first $first "\{\}();:,"] >= 0} {
            lappend kinds $first
            lappend values $first
        } else {
            lappend kinds word
            lappend values [string range $text $start $end]
        }
        lappend offsets $start
        lappend ends $end
    }
}

# Parse statements up to a closing brace or the end of the file
#   opener is the index of the group's type token, or "" at file level.
proc liberty::parse_body {opener line} {
    variable path
    variable kinds
    variable values
    variable offsets
    variable ends
    variable cursor

    set attrs {}
    set groups {}
    set count [llength $kinds]
    while {$cursor < $count} {
        set kind [lindex $kinds $cursor]
        if {$kind eq "\}"} {
            if {$opener ne ""} {
                incr cursor
            }
            return [dict create attrs $attrs groups $groups]
        }
        if {$kind ne "word"} {
            fail $cursor "a statement cannot begin with '[lindex $values $cursor]'"
        }
        set start $cursor
        set name [lindex $values $cursor]
        incr cursor

        switch -- [lindex $kinds $cursor] {
            ":" {
                # Read a simple attribute
                incr cursor
                if {[lindex $kinds $cursor] ni {word string}} {
                    fail $start "attribute $name has no value"
                }
                set value [lindex $values $cursor]
                incr cursor

                # Accept a line end in place of the semicolon
                if {[lindex $kinds $cursor] eq ";"} {
                    incr cursor
                } elseif {$cursor < $count && [line_at [lindex $ends $cursor-1]] == [line_at [lindex $offsets $cursor]]} {
                    fail $start "cannot parse attribute $name: expected ';' after '$value'"
                }
                lappend attrs $name $value
            }
            "(" {
                set arguments [parse_arguments $start $name]
                switch -- [lindex $kinds $cursor] {
                    ";" {
                        # Keep a complex attribute
                        incr cursor
                        lappend attrs $name $arguments
                    }
                    "\{" {
                        # Descend into a group
                        incr cursor
                        set group_line [line_at [lindex $offsets $start]]
                        set body [parse_body $start $group_line]
                        lappend groups [dict create type $name name [lindex $arguments 0] \
                            args $arguments attrs [dict get $body attrs] \
                            groups [dict get $body groups] line $group_line]
                    }
                    default {
                        fail $start "cannot parse $name (...): expected ';' or '\{' after ')'"
                    }
                }
            }
            default {
                set statement $name
                if {$cursor < $count} {
                    append statement " " [lindex $values $cursor]
                }
                fail $start "cannot parse the statement '$statement'"
            }
        }
    }

    # Reach the end of the file with the group still open
    if {$opener ne ""} {
        error "$path:$line: group [lindex $values $opener] is never closed, a '\}' is missing"
    }
    return [dict create attrs $attrs groups $groups]
}

# Read the arguments between parentheses
proc liberty::parse_arguments {start name} {
    variable kinds
    variable values
    variable cursor

    set arguments {}
    incr cursor
    if {[lindex $kinds $cursor] eq ")"} {
        incr cursor
        return $arguments
    }
    while 1 {
        set kind [lindex $kinds $cursor]
        if {$kind ni {word string}} {
            if {$kind in {"" "\{" "\}" ";"}} {
                fail $start "'(' after $name is never closed"
            }
            fail $cursor "cannot parse the arguments of $name: unexpected '[lindex $values $cursor]'"
        }
        lappend arguments [lindex $values $cursor]
        incr cursor
        switch -- [lindex $kinds $cursor] {
            "," {
                incr cursor
            }
            ")" {
                incr cursor
                return $arguments
            }
            "" - "\{" - "\}" - ";" {
                fail $start "'(' after $name is never closed"
            }
            default {
                fail $cursor "cannot parse the arguments of $name: expected ',' or ')' before '[lindex $values $cursor]'"
            }
        }
    }
}

# Name a group and its line for messages
proc liberty::describe {node} {
    return "[dict get $node type] ([dict get $node name]) on line [dict get $node line]"
}

# List the child groups of one type
proc liberty::groups {node type} {
    set found {}
    foreach child [dict get $node groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

# Find the one child group of a type and name
proc liberty::group {node type name} {
    set found {}
    foreach child [groups $node $type] {
        if {[dict get $child name] eq $name} {
            lappend found $child
        }
    }
    if {[llength $found] == 0} {
        error "[describe $node] has no $type ($name)"
    }
    if {[llength $found] > 1} {
        error "[describe $node] has [llength $found] groups $type ($name)"
    }
    return [lindex $found 0]
}

# Look up an attribute; the first one counts when it is repeated
proc liberty::attr {node name args} {
    if {[llength $args] > 1} {
        error "wrong # args: should be \"liberty::attr node name ?default?\""
    }
    foreach {key value} [dict get $node attrs] {
        if {$key eq $name} {
            return $value
        }
    }
    if {[llength $args] == 1} {
        return [lindex $args 0]
    }
    error "[describe $node] has no attribute $name"
}

# Read a table group's indices and values as numbers
proc liberty::table {node} {
    set table [dict create]
    foreach index {index_1 index_2} {
        set arguments [attr $node $index {}]
        if {[llength $arguments] == 0} {
            error "[describe $node] has no $index"
        }
        dict set table $index [numbers $node $index [join $arguments ,]]
    }

    # Check the shape of the values
    set rows {}
    set columns [llength [dict get $table index_2]]
    set arguments [attr $node values {}]
    if {[llength $arguments] == 0} {
        error "[describe $node] has no values"
    }
    foreach row $arguments {
        set numbers [numbers $node values $row]
        if {[llength $numbers] != $columns} {
            error "[describe $node]: row [expr {[llength $rows] + 1}] of values has length\
                [llength $numbers], expected $columns"
        }
        lappend rows $numbers
    }
    set expected [llength [dict get $table index_1]]
    if {[llength $rows] != $expected} {
        error "[describe $node]: values has [llength $rows] rows, expected $expected"
    }
    dict set table values $rows
    return $table
}

# Split a comma-separated list of numbers
proc liberty::numbers {node name text} {
    set numbers {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "[describe $node]: '$item' in $name is not a number"
        }
        lappend numbers $item
    }
    return $numbers
}
